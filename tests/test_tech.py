"""The kit guard and the grid snapping of walledcap.tech and walledcap.draw."""

import pytest

from walledcap import tech
from walledcap.draw import Rect

GRID = 0.005  # manufacturing grid, SG13G2 Layout Rules section 3.1


def on_grid(x):
    return abs(x / GRID - round(x / GRID)) < 1e-6


def test_other_kit_refused():
    """require_kit refuses a kit that is not this one, the made-up name 'nokit'."""
    with pytest.raises(ValueError, match="nokit"):
        tech.require_kit("nokit")


def test_this_kit_accepted():
    """require_kit accepts and returns 'ihp-sg13g2'."""
    assert tech.require_kit("ihp-sg13g2") == "ihp-sg13g2"


@pytest.mark.parametrize("cx, w", [
    (0.5725, 1.64),   # TM1.a wide, centre 2.5 nm off grid
    (0.5775, 1.64),
    (-0.5725, 1.64),
    (0.0025, 0.42),   # TV1.a wide
    (0.5725, 1.645),  # odd number of grid steps
    (1.0, 1.64),
])
def test_centred_keeps_width_on_grid(cx, w):
    """Rect.centred keeps the asked width (on the 5 nm grid) and puts both edges on the grid."""
    r = Rect.centred(cx, 0.0, w, 1.0)
    assert r.w == pytest.approx(w, abs=1e-9)
    assert on_grid(r.x0) and on_grid(r.x1)
    assert abs(r.cx - cx) <= GRID / 2 + 1e-9
