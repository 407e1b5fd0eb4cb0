"""sample_switch, the top-plate sampling transmission gate. Its sizes come from the Ron runs
of benches/sizing/README.md."""

from _build import write
from walledcap.draw import new_layout
from walledcap.primitives import switch

NMOS = (6.0, 0.45, 4)     # w total (um), l (um), fingers
PMOS = (14.0, 0.40, 8)


def build(layout):
    top, _, _ = switch.transmission_gate(layout, "sample_switch", NMOS, PMOS,
                                         pins=("vin", "vtop", "clk", "clkb", "vdd", "vss"))
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "sample_switch"))
