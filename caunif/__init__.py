"""Benches and measurements of the Caunif image-reject filter."""
