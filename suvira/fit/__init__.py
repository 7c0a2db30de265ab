"""Fit step."""
