"""Measurement, error budget and bench reduction for letdown-rail."""
