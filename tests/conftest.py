"""Shared set-up: the library's source on sys.path, and a GDS round trip through gdstk.

The tests run from the repository root with `python -m pytest -q tests`; src/ is put on
sys.path here, so no PYTHONPATH is needed.
"""

import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "src"))


@pytest.fixture
def to_gds(tmp_path):
    """Write a klayout layout to a GDS in tmp_path; return (path, {cell name: gdstk cell})
    as gdstk, a reader independent of klayout, reads the file back (lengths in um)."""

    def write(layout, stem="layout"):
        path = tmp_path / f"{stem}.gds"
        layout.write(str(path))
        library = gdstk.read_gds(str(path))
        return path, {cell.name: cell for cell in library.cells}

    return write
