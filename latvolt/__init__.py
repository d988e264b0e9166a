"""Latvolt: sizing, layout and sign-off of a SKY130 Dickson charge pump."""

__version__ = "0.1.0"
