"""Estrix model of errors and noise: trip, spread and false trips under ripple."""
