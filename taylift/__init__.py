"""Charge pump sizing."""
