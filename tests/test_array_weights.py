"""benches/array_weights.py: the array's weights against the hand calculation of the kit's model."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("array_weights", ROOT / "benches" / "array_weights.py")
weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights)
CASE = (ROOT / "tests" / "cases" / "dac_array_checked_groups.spice").read_text()
EXTRACTED = (ROOT / "tests" / "cases" / "dac_array_extracted_lines.spice").read_text()
C9_P = "X2 dacp c9_p cap_cmim l=2.5u w=2.5u"


def c9_width_um(err_pct):
    """The width of a 2.5 um long C9 whose device figure lies err_pct from the hand figure."""
    target = weights.hand_ff(2.5, 2.5) * (1 + err_pct / 100)
    per_um = weights.AREA_FF_UM2 * 2.5 + 2 * weights.PERIMETER_FF_UM
    return (target - 2 * weights.PERIMETER_FF_UM * 2.5) / per_um


def test_unit_by_hand():
    """1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.775 fF."""
    assert weights.hand_ff(2.5, 2.5) == pytest.approx(9.775)


def test_case_figures():
    """128 units of C1a: 1251.2 fF by hand, devices equal; 25 fF of wiring adds 2.0 %."""
    out = weights.figures(CASE)
    assert out["c1a_p_units"] == 128 and out["c1a_p_hand_ff"] == pytest.approx(1251.2)
    assert out["c1a_p_device_err_pct"] == pytest.approx(0.0)
    assert out["c1a_p_total_err_pct"] == pytest.approx(100 * 25 / 1251.2)
    assert out["dacp_to_ground_ff"] == pytest.approx(40.0)
    assert out["dacn_to_ground_ff"] == pytest.approx(15.0)
    assert out["dacp_to_dacn_ff"] == pytest.approx(20.0)


def test_lines_of_the_extraction_read(monkeypatch):
    """Every kind of line in the extraction reads; both ground nets add to a plate's ground."""
    monkeypatch.setattr(weights, "UNITS", {"c9": 1})
    out = weights.figures(EXTRACTED)
    assert out["c9_p_units"] == 1 and out["c9_p_wiring_ff"] == pytest.approx(0.30792)
    assert out["dacp_to_ground_ff"] == pytest.approx(17.7463 + 27.303)
    assert out["dacn_to_ground_ff"] == pytest.approx(11.2219 + 11.6333)
    assert out["dacp_to_dacn_ff"] == pytest.approx(26.4223)


@pytest.mark.parametrize("err_pct, verdict", [(2.01, 1), (-2.01, 1), (1.99, 0), (-1.99, 0)])
def test_device_limit_on_both_sides(tmp_path, capsys, err_pct, verdict):
    """C9 drawn 2.01 % above or below the hand figure fails; 1.99 % either way passes."""
    netlist = tmp_path / "case.spice"
    netlist.write_text(CASE.replace(C9_P, f"X2 dacp c9_p cap_cmim l=2.5u w={c9_width_um(err_pct):.7f}u"))
    assert weights.figures(netlist.read_text())["c9_p_device_err_pct"] == pytest.approx(err_pct, abs=1e-4)
    assert weights.main([str(netlist)]) == verdict
    assert ("c9_p_device_err_pct = " in capsys.readouterr().out.split("note:")[-1]) == bool(verdict)


def test_device_note_printed(tmp_path, capsys):
    netlist = tmp_path / "case.spice"
    netlist.write_text(CASE)
    assert weights.main([str(netlist)]) == 0
    assert f"note: {weights.DEVICE_NOTE}" in capsys.readouterr().out.splitlines()


def test_a_missing_group_fails():
    with pytest.raises(weights.NetlistError, match="no cap_cmim between dacn and c9_n"):
        weights.figures(CASE.replace("X3 dacn c9_n cap_cmim l=2.5u w=2.5u\n", ""))


@pytest.mark.parametrize("line, message", [
    ("+ c1b_p c1b_n", "continuation"),
    ("M0 dacp c9_p vss vss sg13_hv_nmos w=1u l=0.45u", "does not know"),
    ("L0 dacp vss 1n", "does not know"),
    (".include other.spice", "does not know"),
    ("X9 dacp c9_p cap_unit", "other than cap_cmim"),
    ("X9 dacp c9_p cap_cmim l=2.5u w=2.5u mf=2", "parameter other than"),
    ("X9 dacp c9_p cap_cmim l=2.5u w=2.5u m=1.5", "whole number"),
    ("R0 dacp vss 1m", "resistor other than"),
    ("Cw9 dacp vss 1f m=2", "not of the form"),
    ("Cw9 dacp substrate 1f", "net substrate is neither"),
])
def test_an_unread_line_fails(line, message):
    with pytest.raises(weights.NetlistError, match=message):
        weights.figures(CASE.replace("Cw0 ", f"{line}\nCw0 "))


def test_a_plate_without_ground_fails():
    """dacp with no capacitance to a ground net, and with it only to a port named sub."""
    with pytest.raises(weights.NetlistError, match="dacp has no capacitance to"):
        weights.figures(CASE.replace("Cw1 dacp vss 4.0e-14\n", ""))
    renamed = CASE.replace(" vss\n", " vss sub\n", 1).replace("Cw1 dacp vss", "Cw1 dacp sub")
    with pytest.raises(weights.NetlistError, match="dacp has no capacitance to"):
        weights.figures(renamed)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("Cw0 a b 1f\n.subckt x a b\n.ends\n", "before the .subckt"),
    (".subckt x a b\n.ends\n.subckt y a b\n.ends\n", "a second .subckt"),
    (".subckt x a b\nCw0 a b\n.ends\n", "not of the form"),
    (".subckt x a b\nCw0 a b 1.2q\n.ends\n", "not a number"),
    (".subckt x a b\nX0 a b cap_cmim l=2.5u\n.ends\n", "without w or l"),
    (".subckt x a b\nCw0 a b 1f\n.ends\n", "no cap_cmim"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(weights.NetlistError, match=message):
        weights.figures(text)


def test_missing_file_fails(tmp_path):
    assert weights.main([str(tmp_path / "absent.spice")]) == 1
