"""Shared by the cell scripts: where a cell's GDS goes, and writing it."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write(layout, top, name):
    """Write top cell `name` (with what it holds) to build/gds/NAME.gds; returns the path."""
    out = ROOT / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    if top.name != name:
        raise ValueError(f"top cell is {top.name}, expected {name}")
    layout.write(str(out))
    return out
