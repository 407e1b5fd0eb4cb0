import gdstk
import pytest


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
