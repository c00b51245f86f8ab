"""Behavioural model, estimate table and conversion sequence of the TACET channel."""
