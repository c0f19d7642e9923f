"""Studies of the plan's assumptions, each a small simulation with its own report."""
