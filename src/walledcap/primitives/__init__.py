"""Primitives built from the library's devices: switch cells and guard rings."""
