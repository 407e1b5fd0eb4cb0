"""benches/array_weights.py: the array's weights against the hand calculation of the kit's model."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("array_weights", ROOT / "benches" / "array_weights.py")
aw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(aw)
CASE = (ROOT / "tests" / "cases" / "dac_array_extracted_small.spice").read_text()


def test_unit_by_hand():
    """1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.775 fF."""
    assert aw.hand_ff(2.5, 2.5) == pytest.approx(9.775)


def test_case_figures():
    """128 units of C1a: 1251.2 fF by hand, devices equal; 25 fF of wiring adds 2.0 %."""
    f = aw.figures(CASE)
    assert f["c1a_p_units"] == 128 and f["c1a_p_hand_ff"] == pytest.approx(1251.2)
    assert f["c1a_p_device_err_pct"] == pytest.approx(0.0)
    assert f["c1a_p_total_err_pct"] == pytest.approx(100 * 25 / 1251.2)
    assert f["dacp_to_ground_ff"] == pytest.approx(40.0)
    assert f["dacp_to_dacn_ff"] == pytest.approx(20.0)


def test_a_device_past_the_limit_fails(tmp_path):
    """C9 drawn 2.555 um wide (2.15 % above the hand figure) fails; the 2.5 um one passes."""
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.replace("X2 dacp c9_p cap_cmim l=2.5u w=2.5u", "X2 dacp c9_p cap_cmim l=2.5u w=2.555u"))
    good = tmp_path / "good.spice"
    good.write_text(CASE)
    assert aw.main([str(bad)]) == 1
    assert aw.main([str(good)]) == 0


def test_a_missing_group_fails():
    with pytest.raises(aw.NetlistError, match="no cap_cmim between dacn and c9_n"):
        aw.figures(CASE.replace("X3 dacn c9_n cap_cmim l=2.5u w=2.5u\n", ""))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt x a b\nCw0 a b\n.ends\n", "without a value"),
    (".subckt x a b\nCw0 a b 1.2q\n.ends\n", "not a number"),
    (".subckt x a b\nX0 a b cap_cmim l=2.5u\n.ends\n", "without w or l"),
    (".subckt x a b\nR0 a b 1\n.ends\n", "no cap_cmim"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(aw.NetlistError, match=message):
        aw.figures(text)


def test_missing_file_fails(tmp_path):
    assert aw.main([str(tmp_path / "absent.spice")]) == 1
