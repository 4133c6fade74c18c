"""Matched layout primitives for SKY130 thick-oxide devices."""
