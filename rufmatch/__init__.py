"""Matched layout primitives for IHP SG13G2."""
