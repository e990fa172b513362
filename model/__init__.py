"""Behavioural model of the adapulse channel."""
