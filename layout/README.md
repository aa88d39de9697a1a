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

## 5 Extracted netlist of the whole circuit

Magic's extraction holds one MOS instance for every drawn finger, 4,580 in all, of which 590 are shorted dummies. A PSP device costs about 22 us a time step, so the whole-circuit benches would take two to three times longer on it. `make extracted` (part of `make all`) runs `signoff extract signoff/cell_array.toml cell_array` and then `layout/merge_extracted.py`, which writes `build/extracted/cell_array_merged.spice` with the same subcircuit and port order. signoff/zantrel.toml names that file as the array's `extracted` netlist, and signoff checks that it matches the schematic and holds at least half of Magic's capacitance each time it builds a bench.

The merge is made as follows:

- A finger with all four terminals on one net is dropped.
- Fingers with the same model, L, gate and bulk and the same pair of drain and source nets, in either order, become one instance with the summed w, ng and junction areas, turned to the schematic's drain.
- Each instance takes the dotted name of the schematic device whose nets and L it matches (`xunary3.xcas`, `xunary3.xtrim.xbit2.xsource`). The 14 units of a unary cell share all their nets and become `xunary3.xunit0`, and the units of a binary cell become `xbinary{j}.xunit0`.
- Every extracted capacitor is kept.

The script stops with an error where a group matches no schematic device, matches devices of more than one kind, differs from them in width by more than 1%, or where a schematic device is left without fingers. ngspice keeps the dots of an instance name, so a probe written for the schematic, such as `@n.xanalog.xarray.xunary3.xcas.nsg13_lv_nmos[ids]`, reaches the merged device.

The following table compares the netlists.

| Netlist | MOS instances | Capacitors |
|---|---|---|
| Schematic | 689 | none (estimates of 460 fF on six nets, now removed) |
| Magic's extraction | 4,580 | 6,665 |
| Merged | 478 | 6,665 |

Note that the kit draws delvto and factuo with a sigma of 1/sqrt(m l w), so a merged instance keeps the Pelgrom spread of its summed area, and the total current of a unary cell has the same spread from these terms as the 14 separate units of the schematic. The dw and dl draws are absolute for each instance, and the merge changes their share. A merged unary cell has one dl draw on its 5.6 um length where the schematic has 14, and one dw draw on 196 um where the schematic has 14 on 14 um. At typical (gm/ID 11.4) this makes the spread of the cell current 0.140% instead of 0.136%, about 3% larger.

## 6 Whole-circuit runs on the merged netlist

The runs in the following table were made at typical with `signoff sim`, on the merged extraction and on the schematic array (`--schematic`, which still holds the wire estimates). The machine was shared, so CPU times of the same run vary by up to 20%. Deck benches give ngspice's analysis time (`analysis_s`) and command benches the CPU time of their own process (`cpu_s`).

| Bench | Array | Figures | CPU time |
|---|---|---|---|
| step_response | schematic | settle_rise 2.89 ns, settle_fall 0.87 ns, LSB 1.003 mV | 177 s |
| step_response | merged | no figure: the fall's record ends outside the band (doc/failures.md 5.4) | 177 s |
| step_response | merged, outp to vbc and outn to sense_a removed | settle_rise 2.90 ns, settle_fall 0.89 ns | 190 s |
| trim_cosim | schematic | residue 0.016 and 0.022 LSB, auto-zero residual 0.06 and 0.04 mV | 437 and 443 s |
| trim_cosim | schematic, seed 7 | residue 0.040 and 0.082 LSB, auto-zero residual 0.05 and 0.06 mV | 524 and 530 s |
| trim_cosim | merged | residue 0.012 and 1.03 LSB, auto-zero residual 1.2 and 24.7 mV | 504 and 519 s |
| trim_cosim | merged, outp to vbc and outn to sense_a removed | residue 0.012 and 1.03 LSB, auto-zero residual 1.1 and 24.9 mV | 528 and 539 s |

Every current probe of trim_cosim (cas, cal, swp and swn of each cell, the spare's cal and halfon) resolved on the merged netlist, and the parked current stayed at 2e-8 LSB. The merged netlist costs about the same CPU time as the schematic array in both benches, since the trim_cosim runs on the schematic took 437 to 530 s. The auto-zero residual is 20 to 500 times that of the schematic array in both samples, and sample 2 misses trim_search (doc/failures.md 5.5). dac_function, ripple_digital, ripple_analog and static_linearity have not been run on it yet.

The last Metal4 buses are stacked in the order vbc, outp, outn, sense_a, vdda, sense_b, so the outputs and the sense nodes see unequal coupling: outp to vbc 79 fF, outp to outn 56 fF and outn to sense_a 49 fF, with 199 fF in all on sense_a against 29 fF on sense_b. Removing the two largest of these moved neither bench, but the order should still put a supply between every signal bus and vbc.
