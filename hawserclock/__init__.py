"""Measurement library of the hawserclock lane benches."""
