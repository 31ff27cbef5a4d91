"""Figures of each bench, one module a bench."""
