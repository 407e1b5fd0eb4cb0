"""sample_switch: the top-plate sampling transmission gate (architecture, section 6.4).

Ports vin vtop clk clkb vdd vss. nMOS vin-vtop with gate clk in a p+ substrate ring (vss);
pMOS vin-vtop with gate clkb in an n+ NWell ring (vdd). clk and clkb swing from vss to vdd
(2.7 to 3.6 V); 1.2 V logic needs level shifters (README, pin levels). Sizes: benches/sizing/README.md
gives the Ron runs that chose them (Ron <= 1.5 kOhm over vin 0 to 2.0 V at ss, 2.7 V).
Builds build/gds/sample_switch.gds.
"""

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
