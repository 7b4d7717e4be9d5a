"""Measurements and trim search for the pixel front end."""
