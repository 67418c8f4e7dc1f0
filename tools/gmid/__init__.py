"""gm/ID tables."""
