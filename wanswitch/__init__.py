"""Measurement code for the wanswitch benches."""
