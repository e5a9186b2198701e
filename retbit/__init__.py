"""Measurement code for the retbit SRAM macro."""
