"""Checks of built views and simulation runs."""
