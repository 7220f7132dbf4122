"""Measurement and bench code of the Azotick temperature sensor."""
