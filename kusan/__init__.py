"""Measurement and model code of kusan-column."""
