# The current mirror and the differential pair

`walledcap.primitives.mirror` and `walledcap.primitives.diff_pair` draw matched groups of
thick-oxide transistors, sg13_hv_nmos or sg13_hv_pmos, for the comparator's bias and input
pair. Both are built from rows of equal units with a dummy finger at each end, drawn by
`walledcap.primitives.row`, and both stand in one guard ring tied to their rail.

## Rows of units

Every unit is one device of the same w, l and ng, drawn by the library's own device code.
The units of a row are translated copies in one orientation, so that any shift between
gate and diffusion moves every unit alike. Their Activ boxes stand 0.40 um apart. Each row
ends in a dummy finger on both sides, one finger of w/ng and length l, with its gate,
source, drain and bulk on the rail. One ThickGateOx shape, and one pSD shape over pMOS,
covers the whole group, so that no gap between units leaves a notch in either layer.

Each cell has two levels. The group cell, named by `guardring.group_name` so that the rule
ring.guard of `make rules` finds it, holds the devices, their Metal1 ties and the guard
ring. It ends in `__ring_p` (a p+ substrate tie around nMOS) or `__ring_n` (an n+ NWell tie
around pMOS). The top cell, named as the caller asks, places the group and holds all
routing on Metal2 and Metal3 and the pins.

A dummy is tied on Metal1 alone. Its gate strap runs out into the ring's nearer side, its
drain column is joined to its source strap, and its source strap runs into the ring's side
beyond the sources.

Nets leave the row on risers and run along it on tracks. A gate rises on Metal2 from a Via1
on the unit's gate strap to Metal3 tracks on the gate side. A drain leaves on Metal3 from a
Via2 on the drain strap over each drain column, to Metal2 tracks on the source side. Tracks
are 0.80 um tall and 0.40 um apart, and a riser of 0.30 um crosses its own net's track with
two Via2.

## Current mirror

    mirror.draw(layout, name, kind, w, l, ratio, ng=1, reference=None, pins=None)

The reference has `reference` units and the output reference x ratio units. By default the
reference has one unit for an even ratio and two for an odd one, so that at most one group
has an odd count. The units stand in one row whose order reads the same from both ends.
The odd group's odd unit takes the centre, and the reference units are spread evenly
through each half, so both groups share the row's centre as their centroid.

| ratio | reference units | order (R reference, O output) |
|---|---|---|
| 1 | 2 | O R R O |
| 3 | 2 | O R O O O O R O |
| 4 | 1 | O O R O O |
| 8 | 1 | O O O O R O O O O |

The sources of every unit and of both dummies lie on one Metal1 slab that runs from the
source straps into the ring's bottom side, so the source current reaches the rail without a
via. All gates rise to one Metal3 track above the ring, which carries the pin of the
reference. Each output drain rises to one Metal2 track below the ring, which carries the
output pin. Each reference unit is diode-connected in place, by Metal2 from its drain strap
to its gate's Via1.

| port | default name | layer | where |
|---|---|---|---|
| reference, the drains of the reference and every gate | ref | Metal3 | centre of the gate track |
| output, the drains of the output units | out | Metal2 | centre of the drain track |
| rail, the sources, the dummies and the ring's tie | vss (n), vdd (p) | Metal1 | centre of the ring's bottom side |

`draw` returns a `Mirror` that holds the top cell (`cell`), the group cell, the ring, the
order of the units and the counts of both groups.

## Differential pair

    diff_pair.draw(layout, name, kind, w, l, ng=1, units=2, placement="row", pins=None)

Half A has gate inp and drain outp, half B has gate inn and drain outn, and each has `units`
units. The placement "row" stands all units in one row in the order ABBA, repeated for more
units (ABBAABBA for four units a half). The placement "quad" stands two rows, AB over BA for
two units a half and ABAB over BABA for four, which is a cross-coupled quad. The upper row
is mirrored about its length, so that the gates of both rows face each other.

The sources of each row's units lie on one Metal1 tail bar that reaches 1.0 um beyond the
source straps. Two Via1 and Via2 stacks over each source column lead to a Metal3 riser and
the tail track, so every unit reaches the tail track through the same wiring.

In the row placement the gate tracks of A and B stand above the ring, and the tracks of the
tail, A's drains and B's drains stand below it. In the quad each row has its own gate tracks
between the rows and its own tail and drain tracks beyond the ring on its source side. The
gate tracks of a net are joined by a Metal2 connector over a dummy, A's at the left end and
B's at the right end. The lower and upper drain tracks are joined by a Metal3 connector
beside the ring, A's on the left and B's on the right at mirrored places. The tail tracks
are joined on both sides.

### Equal routing of the two halves

The drain and gate routing of A and B has the same length on each layer by construction.
Every track of a stack spans the same width, and every riser crosses the whole of its stack,
so that each riser has one length whichever track it joins. A riser has vias on its own
net's track only. Each half therefore has the same number of risers, each of one length, the
same tracks and the same number of vias on each layer, and in the quad the connectors of A
and B have one length at mirrored places. tests/test_diff_pair.py follows each net from its
pin through Metal2, Via2 and Metal3 on the drawn shapes and compares the area and perimeter
on each layer and the Via2 count of inp with inn and of outp with outn.

The two halves are not alike in capacitance. The drain tracks stand in the order tail, A, B
from the ring, so that A lies between the tail and B and B has A on one side and nothing on
the other. The gate tracks stand in the order A, B. In the extracted gallery pairs outp
therefore carries more capacitance than outn, most of it to the tail. The figures below are
the totals of each drain net and its part to the tail in the "c" netlists of
`signoff run signoff/primitives.toml`.

| gallery pair | outp / outn (fF) | to the tail, outp / outn (fF) |
|---|---|---|
| gal_pair_n_row_small | 5.55 / 4.98 | 3.23 / 2.65 |
| gal_pair_p_row_small | 5.56 / 5.02 | 3.29 / 2.74 |
| gal_pair_n_row_large, gal_pair_p_row_large | 13.86 / 11.03 | 7.43 / 3.70 |
| gal_pair_n_quad_small | 11.28 / 9.59 | 6.84 / 4.52 |
| gal_pair_p_quad_small | 11.27 / 9.61 | 6.88 / 4.61 |
| gal_pair_n_quad_large, gal_pair_p_quad_large | 14.03 / 11.52 | 7.94 / 4.51 |

The comparator draws a Metal2 strip of the tail's net one track beyond B in each of its pairs,
so that B too lies between the tail and the other drain. A pair used alone needs the same
care from the cell that places it. signoff/pending lists the difference as a miss.

| port | default name | layer | where |
|---|---|---|---|
| gate of half A | inp | Metal3 | centre of A's gate track (the lower row's in the quad) |
| gate of half B | inn | Metal3 | centre of B's gate track |
| drain of half A | outp | Metal2 | centre of A's drain track below the ring |
| drain of half B | outn | Metal2 | centre of B's drain track below the ring |
| sources of both halves | tail | Metal2 | centre of the tail track below the ring |
| rail, the bulk, the dummies and the ring's tie | vss (n), vdd (p) | Metal1 | centre of the ring's bottom side |

`draw` returns a `Pair` that holds the top cell (`cell`), the group cell, the ring, the
labels of each row and the placement.

## Wiring resistance

The source wiring sets the match of the units, so it carries the most metal and vias. A
mirror's sources reach the ring on Metal1 alone, without a via. A pair's sources reach the
tail bar on Metal1 and leave it through two Via1 and Via2 stacks over each source column, and
every riser meets its track through two Via2. A drain column has the device's own Via1 and
one Via2, in series with the drain, where the device's output resistance is far larger.

## Parameters

Both cells check every parameter before anything is drawn. A value that breaks a rule raises
`ParameterError` (from `walledcap.devices.params`), which names the rule or the reason, and
the layout is left as it was.

| parameter | cell | accepted | refused with |
|---|---|---|---|
| kind | both | 'n' (sg13_hv_nmos) or 'p' (sg13_hv_pmos) | the two kinds |
| w, l | both | lengths in um on the 5 nm grid, l at least 0.45 um for n and 0.40 um for p | Gat.a3, Gat.a4, the grid |
| ng | both | a whole count of at least 1 with w/ng on the grid and at least 0.30 um | Cnt.a + 2 x Cnt.c, one contact a finger |
| ratio | mirror | a whole count of at least 1 | not a whole count, below 1 |
| reference | mirror | a whole count of at least 1, or None for the default | both groups odd |
| units | pair | an even whole count of at least 2 | an odd count, for the common centroid |
| placement | pair | "row" or "quad" | the two placements |
| pins | both | three (mirror) or six (pair) different names, in the order of the port tables | a wrong count, a repeated or empty name |

## LVS

The netlist of a mirror or a pair lists the dummies as one device with every terminal on the
rail and a multiplier of two a row. signoff's LVS drops such shorted devices on both sides.
The kit's KLayout LVS deck, which `make klvs` runs in its deep mode, keeps and compares them
because each cell holds its devices and its ring in a subcell of its own (docs/checks.md,
section "The kit's LVS deck").
