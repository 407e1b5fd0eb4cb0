"""dac_driver: one bottom-plate driver between vref and vss (architecture, section 6.4),
sized for the largest group, C1 half (128 unit capacitors).

Ports ctl out vref vss: ctl low pulls out to vref through the pMOS (its NWell ring tied to
vref), ctl high pulls out to vss through the nMOS (its substrate ring tied to vss). ctl
swings from vss to vdd; from 1.2 V logic the pMOS is not turned off (README, pin levels). Sizes:
benches/sizing/README.md gives the settling runs that chose them.
Builds build/gds/dac_driver.gds.
"""

from _build import write
from walledcap.draw import new_layout
from walledcap.primitives import switch

NMOS = (2.0, 0.45, 2)     # w total (um), l (um), fingers
PMOS = (6.0, 0.40, 4)


def build(layout):
    top, _, _ = switch.driver(layout, "dac_driver", NMOS, PMOS, pins=("ctl", "out", "vref", "vss"))
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "dac_driver"))
