"""Hand-over views of built cells."""
