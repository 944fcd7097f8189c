"""Sizing tool for clocked comparators and the digital LDO built around them."""
