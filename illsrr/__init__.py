"""Pulse source IP: measurements, deck assembly and the start-up model."""
