"""The README's section on using the library: its example code run as written, its table of
parameters against the functions, and its xschemrc lines."""

import importlib
import inspect
import os
import pathlib
import re
import subprocess

import klayout.db as kdb
import pytest

from walledcap import rules
from walledcap.draw import pin_rects

ROOT = pathlib.Path(__file__).resolve().parents[1]
SECTION = "## Using the library"

# what the example draws: each cell placed in my_block and its pin labels
DRAWN = {
    "my_gate": {"a", "b", "g", "gb", "vdd", "vss"},
    "my_nmos__ring_p": set(),
    "my_array": {"top_p", "top_n", "a_p", "b_p", "a_n", "b_n", "vss"},
    "my_mirror": {"ref", "out", "vss"},
    "my_pair": {"inp", "inn", "outp", "outn", "tail", "vss"},
}
GROUPS = 5      # the gate's two, the guarded nMOS, the mirror's and the pair's


def section(text=None):
    text = (ROOT / "README.md").read_text() if text is None else text
    if text.count(SECTION + "\n") != 1:
        raise ValueError(f"the README holds no single section {SECTION!r}")
    body = text.split(SECTION + "\n", 1)[1]
    return re.split(r"^## ", body, flags=re.MULTILINE)[0]


def blocks(text, language):
    found = re.findall(rf"^```{language}\n(.*?)^```$", text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"no {language} block in the section")
    return found


def table(text):
    """{function: set of parameters} from the parameter table, a blank first cell carrying on
    the function above."""
    rows = [line for line in text.splitlines() if line.startswith("| `") or line.startswith("| |")]
    found, function = {}, None
    for line in rows:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0]:
            function = cells[0].strip("`")
        if function is None:
            raise ValueError(f"a parameter row before any function: {line!r}")
        found.setdefault(function, set()).update(re.findall(r"`(\w+)`", cells[1]))
    return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Run the section's python blocks, exactly as written, in an empty folder."""
    folder = tmp_path_factory.mktemp("readme")
    code = "\n".join(blocks(section(), "python"))
    here = pathlib.Path.cwd()
    try:
        os.chdir(folder)
        exec(compile(code, "README.md", "exec"), {"__name__": "readme"})
    finally:
        os.chdir(here)
    return folder / "my_block.gds"


def test_example_writes_the_block(drawn):
    layout = kdb.Layout()
    layout.read(str(drawn))
    (top,) = layout.top_cells()
    assert top.name == "my_block"
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    assert placed == set(DRAWN)
    for name, labels in DRAWN.items():
        assert set(pin_rects(layout.cell(name))) == labels, name


def test_example_groups_stand_in_rings(drawn):
    """The library's ring rules find the array's dummy ring and a closed guard ring of the
    right tie around every transistor group, the guarded nMOS among them."""
    found, arrays, groups = rules.check_gds(drawn)
    assert (found, arrays, groups) == ([], 1, GROUPS)


def test_table_names_every_parameter():
    """Each function of the table takes exactly the parameters listed, besides layout and name."""
    listed = table(section())
    assert {"switch.single", "switch.transmission_gate", "switch.driver", "guardring.around",
            "caparray.draw", "mirror.draw", "diff_pair.draw"} <= set(listed)
    for function, parameters in listed.items():
        module, attribute = function.split(".")
        taken = set(inspect.signature(getattr(importlib.import_module(f"walledcap.primitives.{module}"), attribute)).parameters)
        assert parameters == taken - {"layout", "name"}, function


def test_xschemrc_lines_reach_the_symbols(tmp_path):
    """The section's xschemrc, with this tree's xschem folder in its path, netlists a user's
    schematic that places the mirror from another folder."""
    (rc,) = blocks(section(), "tcl")
    paths = re.findall(r"^append XSCHEM_LIBRARY_PATH :(\S+)$", rc, flags=re.MULTILINE)
    assert len(paths) == 1 and paths[0].endswith("/xschem"), "the repository's xschem folder appended to the symbol path"
    (tmp_path / "xschemrc").write_text(rc.replace(paths[0], str(ROOT / "xschem")))
    (tmp_path / "user.sch").write_text(
        "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {mirror_n.sym} 0 0 0 0 {name=x1 w=2u l=1u ng=2 reference=1 output=2}\n"
        "C {iopin.sym} -60 0 2 0 {name=p1 lab=bias}\nC {iopin.sym} 60 0 0 0 {name=p2 lab=out}\n"
        "C {iopin.sym} 0 50 1 0 {name=p3 lab=vss}\n")
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(tmp_path / "xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(tmp_path),
                           "-N", "user.spice", str(tmp_path / "user.sch")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = (tmp_path / "user.spice").read_text()
    assert "x1 bias out vss mirror_n w=2u l=1u ng=2 reference=1 output=2" in netlist
    assert ".subckt mirror_n ref out vss" in netlist and "IS MISSING" not in netlist
    assert "XMref ref ref vss vss sg13_hv_nmos w={w} l={l} ng={ng} m={reference}" in netlist


def symbol_views(name):
    """(ports in order, parameters) of an xschem symbol."""
    text = (ROOT / "xschem" / f"{name}.sym").read_text()
    ports = re.findall(r"^B 5 [^{]*\{name=(\w+) ", text, flags=re.MULTILINE)
    template = re.search(r'^template="name=\S+ ?(.*)"\}?$', text, flags=re.MULTILINE)
    return ports, [item.split("=")[0] for item in template.group(1).split()]


def test_symbol_table_matches_the_symbols():
    """Each symbol of the table has the ports in that order and the parameters listed."""
    text = section().split("| symbol | ports, in order | parameters |", 1)[1]
    rows = [line for line in text.splitlines()[2:] if line.startswith("|")]
    names = []
    for line in rows:
        symbols, ports, parameters = [cell.strip() for cell in line.strip("|").split("|")]
        symbols, ports = symbols.split(", "), ports.split(", ")
        ports = ports * len(symbols) if len(ports) == 1 else ports
        for symbol, order in zip(symbols, ports, strict=True):
            assert symbol_views(symbol) == (order.split(), [] if parameters == "none" else parameters.split()), symbol
        names += symbols
    assert {"mirror_n", "mirror_p", "diff_pair_n", "diff_pair_p", "switch_n", "cap_array"} <= set(names)


# the reader's own cases

def test_section_must_be_there():
    with pytest.raises(ValueError):
        section("# title\n\n## Other\n")


def test_section_without_code_fails():
    with pytest.raises(ValueError):
        blocks(section("## Using the library\ntext only\n## Next\n"), "python")


def test_table_row_before_a_function_fails():
    with pytest.raises(ValueError):
        table("| | `w` | width |\n")
