"""Durix benches, measurements and model."""
