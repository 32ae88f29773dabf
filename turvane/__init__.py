"""Measurement and simulation helpers shared by the Turvane benches."""
