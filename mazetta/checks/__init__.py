"""Checks we run on built layouts, beside the signoff flow."""
