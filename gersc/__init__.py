"""Gersc converter measurements, production trim and loss model."""
