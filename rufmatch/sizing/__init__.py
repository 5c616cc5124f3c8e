"""Sizing of the cochlear channel."""
