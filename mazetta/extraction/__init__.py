"""Our own parasitic extraction of the blocks, for sign-off with wiring resistance."""
