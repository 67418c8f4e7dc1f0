"""Teak-Buffer design tools."""
