"""Measurement code of the sahel-peak channel."""
