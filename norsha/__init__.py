"""Measurement and simulation helpers of the NORSHA benches."""
