# cell_array layout

The current-cell array is drawn by `layout/cell_array.py`, a gdstk script that places every shape in one flat cell. `make layout` writes `build/layout/cell_array.gds`, prints the systematic error of the unit placement and renews `doc/cell_array_floorplan.png`. The GDS is never committed.

## 1 Floorplan

The unit sources sit in an array of 18 by 16 unit sites with a ring of dummy sites. The cascodes, switches and trim logic of each cell are stacked in a slice of their own above the array, and the nets that join the two run on buses between them. The cell measures 286.6 um by 359.6 um.

The following table lists the regions from the bottom up.

| Region | Height | Contents |
|---|---|---|
| Array | 243 um | 20 x 18 sites of 13.2 um x 13.44 um, the outer ring dummies |
| Buses | about 65 um | one Metal4 bus a net: tails, trim gates, vbn, vbc, vssa, vdda, outp, outn, sense_a, sense_b |
| Slices | about 50 um | 15 unary slices of 16.5 um, four binary slices and the spare slice |

![sites of cell_array](../doc/cell_array_floorplan.png)

## 2 Devices and wiring

A unit site holds four rows of two fingers (1.75 um x 5.6 um), which make the eight fingers of one unit, above a substrate tie that spans the array. Every device, in the array and in the slices, is a row of fingers with three Metal2 bars across its lane: sources below the active, drains over it and gates above the poly comb. A lane (an array column or a slice) has a vertical Metal3 track for each net it uses, and a via2 joins each bar to the track of its own net. Array tracks rise to their buses, and slice tracks reach them through Metal5.

The trim fingers of a cell fill four sites. Part a holds bit 0 (one finger), bit 1 and bit 2, part b bit 3, and parts c and d bit 4, so each row has one gate net. The half-step finger (0.875 um) is the first row of its own site, whose other rows are dummies.

The trim pull-ups (0.15 um x 8 um) share one NWell across the unary slices, tied to vdda by a tap in each slice. Every dummy has all its terminals on vssa.

## 3 Unit assignment

Trim sites take rows 6 to 9 of columns 3 to 14 (cells 0 to 11, one column each) and rows 7 and 8 of the three outer columns on either side (cells 12 to 14, split across the array). The other 228 sites form 114 pairs mirrored through the array centre. The two innermost pairs take the one-LSB cell and the spare unit, and the half step and one dummy. The remaining pairs are dealt in order of distance from the centre, sixteen at a time, one pair to each unary cell and one to a binary cell, so each cell's units are centred on the array and every cell takes a similar share of inner and outer pairs.

`make layout` prints the worst INL that a gradient of 1% per mm across the drawn unit positions would cause, for this assignment and for the same units filled column by column from one corner. The 2 LSB of trim in each unary cell are taken as exact, because the trim search sets them.

| Gradient (1% per mm) | Centroid | One-sided |
|---|---|---|
| linear along x | 0.0001 LSB | 0.0520 LSB |
| linear along y | 0.0003 LSB | 0.0064 LSB |
| linear, diagonal | 0.0003 LSB | 0.0371 LSB |
| quadratic about the centre | 0.0004 LSB | 0.0036 LSB |

A linear gradient cancels exactly in every unary cell. What remains comes from the one-LSB cell and the spare unit, which are single sites.

## 4 Checks

`signoff/cell_array.toml` holds the drawn array to the kit's KLayout DRC deck, matches Magic's extraction against the schematic with Netgen, and runs array_linearity on the extracted netlist. The last whole run (`signoff run signoff/cell_array.toml -j 2`) ended in SIGNOFF PASS with the results in the following table.

| Check | Result | CPU time |
|---|---|---|
| drc | no violation | 32 to 45 s alone, 226 to 262 s beside the simulations |
| lvs | match | 16 s |
| pex | 4,580 devices, 6,688 capacitors | 16 s |
| dnl | 0.039 to 0.072 LSB (limit 0.5 LSB), worst at slow sample 1 | 181 to 234 s a run |

array_linearity trims each unary cell at 27 C and 1.20 V by a binary search on its cal-switch current against that of the binary cells, the spare unit and the half step, then weighs every cell into outp at the corner with the codes held. The outputs and sense nodes are held by voltage sources at their working levels and the bias is the schematic bias block, so each weight is one operating point (95 a run). Every run found code 16 in every cell, because the spread of the cell currents (about 0.2 uA) is well inside half a trim step.

The figures of each run are listed in the following table. The schematic gives 0.040 and 0.064 LSB for the two slow samples in 31 to 43 s a run.

| Corner | Sample 1 DNL | Sample 2 DNL | Sample 1 INL | Sample 2 INL |
|---|---|---|---|---|
| typical | 0.060 LSB | 0.049 LSB | 0.075 LSB | 0.056 LSB |
| slow | 0.072 LSB | 0.061 LSB | 0.090 LSB | 0.066 LSB |
| fast | 0.039 LSB | 0.050 LSB | 0.055 LSB | 0.050 LSB |
