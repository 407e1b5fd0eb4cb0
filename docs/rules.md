# The library's own layout rules

`walledcap.rules` reads built GDS files with klayout.db and checks two things that the kit's
DRC deck does not check. Every capacitor array must be surrounded by a complete ring of dummy
units that is tied to a net (ring.dummy). Every transistor group that the library marks must
sit in a closed guard ring of the right tie type (ring.guard). `make rules` runs the rules on
every layout in build/gds.

## Running

    python -m walledcap.rules GDS [GDS ...]

Each finding is printed after the name of its file. A run that reads every file ends with a
line that counts the arrays and groups checked and the findings.

| outcome | exit status |
|---|---|
| every array and group checked, no finding | 0 |
| one finding or more | 1 |
| a file that is missing, is not GDS or holds no cell | 1 |
| no array and no marked group in any of the files | 1 |

A file that holds neither an array nor a marked group is accepted, as long as another file
of the run holds something to check. The unit capacitor and the lone MIM devices of the
gallery are such files.

## Rules

| rule | applies to | requires |
|---|---|---|
| ring.dummy | each array | Every position of the grid's outermost ring holds a dummy unit, one whose top plate carries no TopVia2. The dummies' Metal5 plates lie in one Metal5 polygon and their TopMetal1 plates in one TopMetal1 polygon. A TopVia1 joins the two rings, and a pin or text label stands on one of them. |
| ring.guard | each marked group | The tie Activ (Activ that holds no gate) and the Metal1 each form a polygon with a hole that holds every gate of the group (GatPoly over Activ). A group marked p has its tie wholly under pSD and outside NWell. A group marked n has its tie wholly in NWell and outside pSD. |

## Findings

| rule | finding | meaning |
|---|---|---|
| ring.dummy | `array A, SIDE side: no dummy unit at [...]` | ring positions of that side hold no unit |
| ring.dummy | `array A, SIDE side: N of the ring's positions hold active units` | ring units whose top plate rises through TopVia2 |
| ring.dummy | `array A: N dummies' LAYER plates are not joined to the ring` | dummy plates outside the ring's Metal5 or TopMetal1 polygon |
| ring.dummy | `array A: no TopVia1 joins the dummies' Metal5 and TopMetal1 rings` | the two rings are not tied to each other |
| ring.dummy | `array A: the dummy ring carries no pin label: it floats` | no label on either ring in the array cell |
| ring.dummy | `array A is C x R: too small to hold a ring` | fewer than 3 x 3 positions |
| ring.dummy | `array A: N units lie off its grid of pitch P um` | unit centres that fall between grid positions |
| ring.dummy | `array A: N units of U are placed with a magnification or an angle off the right angles` | placements that the rule does not read |
| ring.dummy | `unit U is placed by no cell: no array of it to check` | a marked unit cell without an array |
| ring.guard | `group G holds no gate` | a marked cell with no GatPoly over Activ |
| ring.guard | `group G has no closed ring of tie Activ around its gates` | the Activ ring is open or missing |
| ring.guard | `group G has no closed Metal1 ring around its gates` | the Metal1 ring is open or missing |
| ring.guard | `group G marked p: its ring is not a p+ substrate tie` | tie Activ outside pSD or inside NWell |
| ring.guard | `group G marked n: its ring is not an n+ NWell tie` | tie Activ outside NWell or under pSD |

## Marks

A transistor group is a cell whose name ends in `__ring_p` or `__ring_n`, which
`walledcap.primitives.guardring.group_name` gives it. The letter is the tie type of its ring.

An array is a cell that places the unit cell of `walledcap.primitives.caparray`, whose name
ends in `__unit`. The array cell keeps its own name, because LVS matches a top cell to its
schematic by name. A cell that places one cell holding MIM at least nine times is read as an
array as well, marked or not.

## Reading the grid

Each unit's position is the centre of its MIM after the placement's transformation, so units
in any of the eight right-angle orientations read alike, and a grid may mix them. The pitch is
the most common step between neighbouring centres. The plates of each unit are taken from the
unit cell through the same transformation.

## Faults

Two faults of the sign-off configuration exercise the rules through `make rules`. The fault
missing_dummy_ring draws the DAC array without its ring and is caught by ring.dummy on the
array dac_array. The fault missing_guard_ring leaves every group of the switch cells without
its ring and is caught by ring.guard on the group sample_switch_n__ring_p.
