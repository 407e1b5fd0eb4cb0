"""The xschem views of the mirror and the differential pair against the gallery's netlists, and
the gallery picture's own steps."""

import ast
import importlib.util
import operator
import pathlib
import re
import subprocess
import sys
from collections import Counter

import pytest

from walledcap.draw import new_layout
from walledcap.primitives import diff_pair, mirror, switch

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "xschem" / "primitives_example.sch"
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class NetlistError(ValueError):
    pass


def load(name):
    cells = str(ROOT / "cells")
    if cells not in sys.path:
        sys.path.insert(0, cells)
    spec = importlib.util.spec_from_file_location(name, ROOT / "cells" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# spice reading

def number(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def evaluate(text, params):
    """A parameter value, a number or a {expression} of + - * / over the parameters in scope."""
    if not (text.startswith("{") and text.endswith("}")):
        return number(text)

    def walk(node):
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise NetlistError(f"{text}: parameter {node.id} is not set")
            return params[node.id]
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        raise NetlistError(f"{text}: cannot evaluate")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise NetlistError(f"{text}: cannot evaluate") from None
    return walk(tree.body)


def statements(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split(tokens):
    """Positional tokens and the name=value parameters after them."""
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{token!r} after the parameters")
        else:
            positional.append(token)
    return positional, params


def subcircuits(text):
    """{name: (ports, default parameters, instance lines)} of a netlist."""
    found, current = {}, None
    for line in statements(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt: {line!r}")
            ports, defaults = split(tokens[2:])
            current = tokens[1]
            found[current] = (ports, {k: number(v) for k, v in defaults.items()}, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif head[0] in "xm" and current is not None:
            found[current][2].append(tokens)
        else:
            raise NetlistError(f"unread line: {line!r}")
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def flatten(library, name, nets, params=None):
    """Devices of subcircuit `name` placed on `nets`: a Counter of (model, drain, gate, source,
    bulk, w in nm, l in nm, ng, m)."""
    ports, defaults, body = library[name]
    if len(nets) != len(ports):
        raise NetlistError(f"{name} has {len(ports)} ports, placed on {len(nets)} nets")
    unknown = set(params or {}) - set(defaults)
    if unknown:
        raise NetlistError(f"{name} takes no parameter {sorted(unknown)}")
    scope = dict(defaults, **(params or {}))
    where = dict(zip(ports, nets))
    devices = Counter()
    for tokens in body:
        positional, values = split(tokens[1:])
        cell, terminals = positional[-1], [where.get(net, f"{name}.{net}") for net in positional[:-1]]
        if cell in library:
            devices += flatten(library, cell, terminals, {k: evaluate(v, scope) for k, v in values.items()})
        elif cell in MODELS:
            if len(terminals) != 4 or set(values) != {"w", "l", "ng", "m"}:
                raise NetlistError(f"{tokens[0]}: a transistor needs four nets and w, l, ng and m")
            size = {k: evaluate(v, scope) for k, v in values.items()}
            devices[(cell, *terminals, round(size["w"] * 1e9, 3), round(size["l"] * 1e9, 3),
                     size["ng"], size["m"])] += 1
        else:
            raise NetlistError(f"{tokens[0]}: no subcircuit or model {cell}")
    return devices


def netlist(schematic, folder):
    """Netlist a schematic with the project's xschemrc, as make does."""
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)
    log = folder / "xschem.log"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(folder), "-N", "example.spice", str(schematic)],
                          cwd=folder, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    errors = [line for line in log.read_text().splitlines() if line.startswith("Error")] if log.exists() else ["no log"]
    assert done.returncode == 0 and not errors, f"xschem failed ({done.returncode}): {errors} {done.stderr}"

    # xschem writes a comment in place of a symbol it cannot find and exits 0
    text = (folder / "example.spice").read_text()
    assert "IS MISSING" not in text, "a symbol is missing"
    return text


# the views against the gallery

@pytest.fixture(scope="module")
def example(tmp_path_factory):
    return subcircuits(netlist(EXAMPLE, tmp_path_factory.mktemp("views")))


def placed(example):
    """(instance, gallery cell, nets, parameters) of each symbol in the example schematic."""
    out = []
    for tokens in example["primitives_example"][2]:
        positional, values = split(tokens[1:])
        out.append((tokens[0], "gal_" + tokens[0][1:], positional[:-1], positional[-1], values))
    return out


def test_example_places_each_symbol(example):
    symbols = {symbol for _, _, _, symbol, _ in placed(example)}
    assert symbols == {"mirror_n", "mirror_p", "diff_pair_n", "diff_pair_p"}


def test_symbols_netlist_to_the_gallery_devices(example):
    """Each instance, flattened with its parameters, holds the devices of the gallery cell of
    the same name on the same nets: models, sizes, multipliers and connections."""
    gallery = load("gallery")
    for instance, cell, nets, symbol, values in placed(example):
        kind, size = gallery.ITEMS[cell]
        drawn = flatten(example, symbol, nets, {k: number(v) for k, v in values.items()})
        wanted = flatten(subcircuits(gallery.netlist_of(cell, kind, size)), cell, nets)
        assert drawn == wanted, f"{instance}: schematic {sorted(drawn)} against gallery {sorted(wanted)}"


def test_symbol_defaults_are_drawable(example):
    """The parameters of a symbol placed without any are ones its layout takes."""
    for kind in ("n", "p"):
        _, mirror_defaults, _ = example[f"mirror_{kind}"]
        w, l, ng, reference, output = (mirror_defaults[k] for k in ("w", "l", "ng", "reference", "output"))
        mirror.check(kind, w * 1e6, l * 1e6, int(output / reference), int(ng), int(reference))

        _, pair_defaults, _ = example[f"diff_pair_{kind}"]
        w, l, ng, units, dummies = (pair_defaults[k] for k in ("w", "l", "ng", "units", "dummies"))
        assert dummies in (2, 4), "dummies: two in a row, four in a cross-quad"
        diff_pair.check(kind, w * 1e6, l * 1e6, int(ng), int(units), "row" if dummies == 2 else "quad")


# the reader's own cases

MIRROR = """.subckt mirror ref out vss w=1u l=1u ng=1 reference=1 output=4
XMref ref ref vss vss sg13_hv_nmos w={w} l={l} ng={ng} m={reference}
XMout out ref vss vss sg13_hv_nmos w={w} l={l} ng={ng} m={output}
XMdummy vss vss vss vss sg13_hv_nmos w={w/ng} l={l} ng=1 m=2
.ends
"""


def test_reader_evaluates_parameters():
    devices = flatten(subcircuits(MIRROR), "mirror", ["a", "b", "0"], {"w": 4e-6, "ng": 2.0})
    assert devices[("sg13_hv_nmos", "0", "0", "0", "0", 2000.0, 1000.0, 1.0, 2.0)] == 1
    assert devices[("sg13_hv_nmos", "b", "a", "0", "0", 4000.0, 1000.0, 2.0, 4.0)] == 1


def test_reader_tells_one_nanometre():
    one = flatten(subcircuits(MIRROR), "mirror", ["a", "b", "0"])
    other = flatten(subcircuits(MIRROR.replace("w=1u", "w=1.001u", 1)), "mirror", ["a", "b", "0"])
    assert one != other


def test_reader_tells_swapped_nets():
    one = flatten(subcircuits(MIRROR), "mirror", ["a", "b", "0"])
    assert one != flatten(subcircuits(MIRROR), "mirror", ["b", "a", "0"])


@pytest.mark.parametrize("garbled", [
    MIRROR.replace("{w/ng}", "{w/width}"),         # parameter not set
    MIRROR.replace("{w/ng}", "{w/(ng}"),           # no expression
    MIRROR.replace("{w/ng}", "{w**ng}"),           # operator not read
    MIRROR.replace("m=2", "m=two"),                # not a number
    MIRROR.replace("m=2", "m=2 q=1"),              # a parameter the model does not take
    MIRROR.replace("sg13_hv_nmos w={w/ng}", "sg13_lv_nmos w={w/ng}"),   # no such model
    MIRROR.replace(".ends\n", ""),                 # open subcircuit
    MIRROR.replace("XMout", "RMout"),              # unread line
    "+ m=3\n" + MIRROR,                            # continuation of nothing
])
def test_reader_refuses_garbled_netlists(garbled):
    with pytest.raises(NetlistError):
        flatten(subcircuits(garbled), "mirror", ["a", "b", "0"])


def test_reader_refuses_a_wrong_port_count():
    with pytest.raises(NetlistError):
        flatten(subcircuits(MIRROR), "mirror", ["a", "b"])


@pytest.mark.parametrize("old, new", [
    ("{iopin.sym}", "{lab_pin.sym}"),          # input ports that nothing drives
    ("{diff_pair_p.sym}", "{diff_pair_q.sym}"),  # a symbol that is not there
])
def test_a_failing_schematic_fails(tmp_path, old, new):
    broken = tmp_path / "broken.sch"
    broken.write_text(EXAMPLE.read_text().replace(old, new))
    with pytest.raises(AssertionError):
        netlist(broken, tmp_path)


# the gallery picture

@pytest.fixture
def small_gds(tmp_path):
    layout = new_layout()
    top, _ = switch.single(layout, "gal_hvn_try", "n", (1.0, 0.45, 1), pins=("a", "b", "g", "vss"))
    layout.write(str(tmp_path / "gal_hvn_try.gds"))
    return tmp_path


def test_picture_is_a_png_that_says_it_is_generated(small_gds):
    picture = load("picture")
    panels = [("switch", small_gds / "gal_hvn_try.gds"), ("again", small_gds / "gal_hvn_try.gds")]
    data = picture.render(panels, panel_width=120, panel_height=100)
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert picture.GENERATED.encode() in data
    image = picture.lay.PixelBuffer.from_png_data(data)
    assert (image.width(), image.height()) == (240, 100)


def test_picture_refuses_a_missing_layout(small_gds):
    picture = load("picture")
    with pytest.raises(FileNotFoundError):
        picture.render([("switch", small_gds / "gal_none.gds")], panel_width=120, panel_height=100)


def test_picture_refuses_an_empty_layout(small_gds):
    picture = load("picture")
    empty = small_gds / "empty.gds"
    layout = new_layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    with pytest.raises(ValueError):
        picture.render([("nothing", empty)], panel_width=120, panel_height=100)


def test_picture_needs_the_kit_colours(small_gds, monkeypatch):
    picture = load("picture")
    monkeypatch.setenv("PDK_ROOT", str(small_gds))
    with pytest.raises(FileNotFoundError):
        picture.render([("switch", small_gds / "gal_hvn_try.gds")], panel_width=120, panel_height=100)


def test_picture_title_fits_its_panel():
    picture = load("picture")
    dbu = 0.001
    tall = picture.title_shapes("mirror", 2.0, 100.0, dbu).bbox()
    assert tall.height() * dbu == pytest.approx(2.0, abs=0.01)
    narrow = picture.title_shapes("differential pair", 2.0, 10.0, dbu).bbox()
    assert narrow.width() * dbu <= 10.0 + dbu and narrow.height() * dbu < 2.0
    with pytest.raises(ValueError):
        picture.title_shapes("", 2.0, 10.0, dbu)
