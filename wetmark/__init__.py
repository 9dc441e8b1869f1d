"""Wetmark measurement and model code."""
