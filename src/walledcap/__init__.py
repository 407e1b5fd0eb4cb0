"""Thick-oxide layout primitives for IHP SG13G2, drawn with klayout.db."""
