"""Benches and measurements of the ganfll frequency reference."""
