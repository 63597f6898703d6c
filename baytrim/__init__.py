"""Baytrim measurement code."""
