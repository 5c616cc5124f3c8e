"""Blocks of the cochlear channel."""
