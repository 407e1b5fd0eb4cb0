"""dac_driver, one bottom-plate driver between vref and vss for a C1 half of 128 units. Its
sizes come from the settling runs of benches/sizing/README.md."""

from _build import write
from driver_sizes import DRIVERS
from walledcap.draw import new_layout
from walledcap.primitives import switch

NMOS, PMOS = DRIVERS[128]


def build(layout):
    top, _, _ = switch.driver(layout, "dac_driver", NMOS, PMOS, pins=("ctl", "out", "vref", "vss"))
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "dac_driver"))
