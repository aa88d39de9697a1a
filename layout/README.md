# cell_array layout

The current-cell array is drawn by `layout/cell_array.py`, a gdstk script that places every shape in one flat cell. `make layout` writes `build/layout/cell_array.gds`, prints the systematic error of the unit placement and renews `doc/cell_array_floorplan.png`. The GDS is never committed.

## 1 Floorplan

The unit sources sit in an array of 18 by 16 unit sites with a ring of dummy sites. The cascodes, switches and trim logic of each cell are stacked in a slice of their own above the array, and the nets that join the two run on buses between them. The slices are wider than the array, so the cell measures 387.6 um by 363.8 um.

The following table lists the regions from the bottom up.

| Region | Height | Contents |
|---|---|---|
| Array | 243 um | 20 x 18 sites of 13.2 um x 13.44 um, the outer ring dummies |
| Buses | about 67 um | one Metal4 bus a net (tails, trim gates, vbn, vbc, vdda, outp, outn, sense_a, sense_b) and vssa shields |
| Slices | about 53 um | 15 unary slices of 21.9 um, four binary slices of 11.1 um and the spare slice |

![sites of cell_array](../doc/cell_array_floorplan.png)

## 2 Devices and wiring

A unit site holds four rows of two fingers (1.75 um x 5.6 um), which make the eight fingers of one unit, above a substrate tie that spans the array. Every device, in the array and in the slices, is a row of fingers. A lane (an array column or a slice) has a vertical Metal3 track for each net it uses. The sources below the active and the drains over it are joined by Metal2 bars, and the gate contacts by a Metal1 strip above the poly comb. Each bar or strip runs from its device only as far as the track of its own net, so it crosses as few other tracks as possible. Only vssa bars cross the whole lane. Array tracks rise to their buses, and slice tracks reach them through Metal5.

vbn, vbc, outp, outn, sense_a, sense_b and the switch gates (swp, swn) have a vssa track on either side in every lane and a vssa bus on either side in the bus stack. vbn and its shields lie at the bottom of the stack, next to the array. The other five nets come from the slices alone and lie at the top, next to the slices, so their Metal5 drops are short and cross no other bus. Each slice holds a track of both sense nodes, one of them a dummy of the same length, so sense_a and sense_b carry matched wiring.

The coupling that the extraction leaves on these nets is listed in the following table, before and after the shields.

| Capacitance | Unshielded | Shielded |
|---|---|---|
| all tails to vbn | 2,563 fF | 486 fF |
| trim pins to vbn | 319 fF | 15 fF |
| outp to vbc | 79 fF | 2.9 fF |
| outp to outn | 56 fF | 1.6 fF |
| outn to sense_a | 49 fF | 0.9 fF |
| sense_a, total | 199 fF | 298 fF |
| sense_b, total | 29 fF | 237 fF |
| outp, total | 236 fF | 292 fF |

The 61 fF left between the sense nodes comes from the cal switches, 15 on sense_a against six on sense_b, whose drains lie beside their common-source nodes.

The trim fingers of a cell fill four sites. Part a holds bit 0 (one finger), bit 1 and bit 2, part b bit 3, and parts c and d bit 4, so each row has one gate net. The half-step finger (0.875 um) is the first row of its own site, whose other rows are dummies.

The trim pull-ups (0.15 um x 2 um) share one NWell across the unary slices, tied to vdda by a tap in each slice. Every dummy has all its terminals on vssa.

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

`signoff/cell_array.toml` holds the drawn array to the kit's KLayout DRC deck, matches Magic's extraction against the schematic with Netgen, and runs array_linearity on the extracted netlist. The last whole run, in the sign-off of commit 710f64a (`.ci/run` on a clean clone), ended in SIGNOFF PASS with the results in the following table. The DRC deck's density rules are run only on cells marked for density and its antenna rules are not run, as signoff notes.

| Check | Result | Time |
|---|---|---|
| drc | no violation | 25 s |
| lvs | match, 689 devices and 142 ports | 22 s |
| pex | 20.3 pF of wiring capacitance, no resistors | 22 s |
| dnl | 0.020 to 0.033 LSB (limit 0.5 LSB), worst at slow sample 1 | 236 s of wall time for the six runs |

array_linearity trims each unary cell at 27 C and 1.20 V by a binary search on its cal-switch current against that of the binary cells, the spare unit and the half step, then weighs every cell into outp at the corner with the codes held. The outputs and sense nodes are held by voltage sources at their working levels and the bias is the schematic bias block, so each weight is one operating point (95 a run). The spread of the cell currents (about 0.2 uA) is well inside half a trim step, so every cell found code 16 or 17. Sample 2 found code 16 in every cell, and sample 1 found code 17 in three to five cells.

The figures of each run of an earlier drawing, before the switch-gate shields and the trim bit change of doc/failures.md 3.17, are listed in the following table. The schematic gave 0.040 and 0.064 LSB for the two slow samples in 31 to 43 s a run.

| Corner | Sample 1 DNL | Sample 2 DNL | Sample 1 INL | Sample 2 INL |
|---|---|---|---|---|
| typical | 0.066 LSB | 0.043 LSB | 0.091 LSB | 0.066 LSB |
| slow | 0.082 LSB | 0.052 LSB | 0.121 LSB | 0.080 LSB |
| fast | 0.078 LSB | 0.042 LSB | 0.074 LSB | 0.057 LSB |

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
| Magic's extraction | 4,580 | 6,194 |
| Merged | 478 | 6,194 |

Note that the kit draws delvto and factuo with a sigma of 1/sqrt(m l w), so a merged instance keeps the Pelgrom spread of its summed area, and the total current of a unary cell has the same spread from these terms as the 14 separate units of the schematic. The dw and dl draws are absolute for each instance, and the merge changes their share. A merged unary cell has one dl draw on its 5.6 um length where the schematic has 14, and one dw draw on 196 um where the schematic has 14 on 14 um. At typical (gm/ID 11.4) this makes the spread of the cell current 0.140% instead of 0.136%, about 3% larger.

## 6 Whole-circuit runs on the merged netlist

The runs in the following table were made at typical with `signoff sim`, on the merged extraction and on the schematic array (`--schematic`, which still holds the wire estimates). They were made with the latch driver that preceded the rework of `doc/switching.md`, so their settling figures are those of that driver; the README gives the whole circuit's figures on the merged extraction with the present driver. The first drawing had no shields and a bus stack that ended vbc, outp, outn, sense_a, vdda, sense_b. "Capacitors deleted" rows ran a copy of the merged netlist with the named capacitors taken out. The machine was shared, so CPU times of the same run vary by up to 20%. Deck benches give ngspice's analysis time (`analysis_s`) and command benches the CPU time of their own process (`cpu_s`).

| Bench | Array | Figures | CPU time |
|---|---|---|---|
| step_response | schematic | settle_rise 2.89 ns, settle_fall 0.87 ns, LSB 1.003 mV | 177 s |
| step_response | first drawing | no figure, the fall's record ends outside the band | 177 s |
| step_response | first drawing, outp to vbc and outn to sense_a deleted | settle_rise 2.90 ns, settle_fall 0.89 ns | 190 s |
| step_response | first drawing, vbn to every signal net deleted | no figure, the fall's record ends outside the band | 219 s |
| step_response | shielded | no figure, the fall's record ends outside the band | 202 s |
| step_response | shielded, bus shields deleted | no figure, the fall's record ends outside the band | not read |
| step_response | shielded, swp and swn to every signal net deleted | settle_rise 2.90 ns, settle_fall 0.87 ns, LSB 1.002 mV | 204 s |
| step_response | shielded, switch gates shielded too | settle_rise 2.90 ns, settle_fall 0.89 ns, LSB 1.003 mV | 215 s |
| trim_cosim | schematic | residue 0.016 and 0.022 LSB, auto-zero residual 0.06 and 0.04 mV | 437 and 443 s |
| trim_cosim | schematic, seed 7 | residue 0.040 and 0.082 LSB, auto-zero residual 0.05 and 0.06 mV | 524 and 530 s |
| trim_cosim | first drawing | residue 0.012 and 1.03 LSB, auto-zero residual 1.2 and 24.7 mV | 504 and 519 s |
| trim_cosim | first drawing, outp to vbc and outn to sense_a deleted | residue 0.012 and 1.03 LSB, auto-zero residual 1.1 and 24.9 mV | 528 and 539 s |
| trim_cosim | shielded, sense tracks not yet matched | residue 0.012 and 0.113 LSB, auto-zero residual 0.89 and 0.37 mV | 477 and 484 s |
| trim_cosim | shielded | residue 0.012 and 0.113 LSB, auto-zero residual 0.47 and 0.27 mV | 483 and 497 s |

Every current probe of trim_cosim (cas, cal, swp and swn of each cell, the spare's cal and halfon) resolved on the merged netlist, and the parked current stayed at 2e-8 LSB. On the shielded drawing both samples meet trim_search, and the settle drift of the sense difference is 7e-5 LSB. The auto-zero residual is still 5 to 10 times that of the schematic array. In sample 2 the first decision of cells 7 and 14 went against the sign, where the sense difference was 0.5 mV below what the cell currents give, and the search recovered from it in both. With the bias, output and sense lines shielded, the swp and swn tracks lay side by side in every slice and the fall of step_response still ended outside the band. With vssa tracks beside the switch gates too (switch gates to other signal nets 80 fF, against 323 fF) it settles like the schematic array (doc/failures.md 5.4). The trim_cosim rows and the array sign-off of section 4 were run before the switch-gate shields were added. On the final drawing DRC, LVS and the extraction pass and step_response was run. Note that the merged array has fewer instances than the schematic, so the mismatch draws of the blocks after it differ from those of the schematic runs. Every whole-circuit bench now runs on the merged netlist in the sign-off, and the README gives their figures.
