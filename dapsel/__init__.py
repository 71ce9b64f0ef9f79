"""Measurements and models for the dapsel winner-take-all."""
