"""Primitives built from the library's devices, switch cells, guard rings and capacitor arrays."""
