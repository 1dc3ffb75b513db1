"""Measurement scripts of the Menvig SRAM macro."""
