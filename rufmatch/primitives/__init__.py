"""Matched layout primitives."""
