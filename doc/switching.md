# Zantrel switching path

The switching path turns each retimed code bit into the gate levels of one current cell's switches. A clock buffer on VDDA gives ck and ckb to 20 latch drivers (15 unary, 4 binary and a dummy), and a shared driver rail gives the low level vl of every switch gate. Every device is an sg13_lv MOS, rppd or cap_cmim of the kit.

## 1 Latch driver

Each driver is a master-slave latch on VDDA followed by an output stage that swings a switch gate between VDDA and vl. The master is transparent while ck is low and the slave while ck is high, so a code is captured on the rising edge and reaches the switches within the same cycle. The stages are listed in the following table.

| Stage | Devices | Notes |
|---|---|---|
| Master | NMOS write pair on d and db over a foot on ckb, cross-coupled keepers | d and db are DVDD levels and reach only NMOS gates. The write devices win against the keepers by about 3:1 at DVDD 1.08 V and VDDA 1.32 V. |
| Master buffers | one 1.2/1.2 um inverter on each master node | The keepers raise the master's high node slowly, so the slave is not hung on m and mb directly. |
| Slave | one clocked inverter on each side (NMOS on ck, PMOS on ckb), weak keepers | The clocked devices sit next to the held nodes s and sb, so the master buffers are cut off from them while the masters take the next code. |
| Output buffers | two inverters after each slave node, 2.5/2.5 um and 7/2.8 um (PMOS/NMOS), and a 1/3 um inverter after that | The output stage hangs on these, so the clock kick on the held s and sb does not reach the switch gates. |
| Output stage | PMOS pull-up 12/0.13 um from a 60/0.13 um head at vh, NMOS pull-down 3/0.26 um to vl, PMOS 4.5/0.13 um to vssa | The pull-downs follow the slave node that rises last, and the PMOS one inverter later, so each falling gate starts after the rising one and the crossing point is raised. |
| Park | NMOS pull-downs to vl on park, ratioed inverter to the cal gate | A parked driver holds both switch gates at vl and the cal gate at VDDA. |

Every code change charges one node of each stage on both sides of a driver, so the stages after the slave are sized to the gates they drive, and the head, whose gate is static, is wide so that vh droops little while the rising gate charges. At typical a toggle of a unary driver draws 215 fC from VDDA, of which about 37 fC charges the switch gate (a probe copy of the switching_driver block bench with a supply for each stage, not kept). The binary cells' switches are 1 to 8 um against 16 um, so their drivers (latch_driver_binary) keep the master and slave of the latch driver and have its buffers, output stage and park devices at 0.4 of its width. They draw about 130 fC a toggle in the same probe. The slave keeps its width because the switch gates carry wiring that does not shrink with the cell: with a half-width slave the binary cells' currents turned on about 10 ps after the unary cells' at slow, and the model's SFDR there fell from 62.8 to 60.2 dBc. With the full slave, in the model bench at slow sample 2, the binary cells' currents cross half at 474 to 494 ps after the clk pin when they turn on and 444 to 453 ps when they turn off, against 480 to 487 ps and 464 to 473 ps for the unary cells (`doc/failures.md` 2.26).

At the slow corner (ss, 1.08 V, -40 C) the NMOS pull-down to vl has VDDA less vl, about 0.65 V, of gate drive. At L 0.13 um its threshold is 0.52 V plus about 60 mV of body effect, which left the falling gate a tail of about 1 ns. At L 0.26 um the threshold is 0.43 V, and a 3 um device in triode with 0.16 V of overdrive has about 1.6 kohm, which gives a time constant near 80 ps with the 50 fF of a unary switch gate. The PMOS to vssa takes the gate from VDDA to about 0.65 V, where the switch is already off at every corner, and only the rest of the edge's charge reaches vl through the NMOS.

## 2 Driver rail

vl is set by a replica NMOS near its zero temperature coefficient point with an rppd level shift, fed from a PMOS mirror of the bias current. The replica carries about 2.3 mA (gm near 15 mS at typical) and vl has 19 pF of cap_cmim decoupling, so a code's charge is returned with a time constant near 1.3 ns.

Every off switch gate sits on vl. At the fast corner (ff, 1.32 V, 105 C) the common-source node of a cell is about 0.83 V and vl about 0.40 V, so the off switch has about -0.43 V of gate-source voltage and leaks a few picoamperes. A change of vl by 50 mV changes that leakage by a factor of about three, which is far below 0.01 LSB.

## 3 Master timing with the supplies apart

The data reach d and db from the decoder's DVDD flops, while ck and ckb come from the VDDA clock buffer, and ckb is taken from ck. The master closes when ckb falls after the rising edge of clk and opens when ckb rises after its falling edge. The block bench `switching_setup` drives one driver from a DVDD flop and a clk pin buffer, with the other 19 drivers as clock loads. It measures the data arrival at d and db from the launching edge and the master's closing and opening at the driver, and it finds by bisection how long before and after the clk pin edge the data must be stable (setup and hold). The margins are the setup and hold requirements taken against the arrival of data launched by the clk edge itself. `make switching-setup` runs it at the slow and fast process with one supply at each end of its range.

The results are given in the following table. Arrival is counted from the launching clk edge, closing from the rising and opening from the falling clk edge at the pin, and setup and hold from the capturing edge.

| Process | VDDA (V) | DVDD (V) | Arrival, earliest (ps) | Arrival, latest (ps) | Master closes (ps) | Master opens (ps) | Setup (ps) | Hold (ps) | Setup margin (ps) | Hold margin (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | 1.32 | 169 | 248 | 144 | 303 | 228 | 87 | 524 | 82 |
| ss | 1.32 | 1.08 | 284 | 413 | 176 | 166 | 196 | 55 | 391 | 230 |
| ff | 1.08 | 1.32 | 129 | 180 | 101 | 186 | 163 | 67 | 657 | 62 |
| ff | 1.32 | 1.08 | 181 | 251 | 119 | 125 | 140 | 50 | 608 | 131 |

The table comes from the four runs that `make switching-setup` makes, run two at a time, on the circuit of commit c8dc4da (about 5 minutes each). The runs with VDDA 1.08 V at ff and VDDA 1.32 V at ss were made with eight reference units in the driver rail (2.18), which were taken out again and do not touch the clock or data path. Every margin is positive. The smallest hold margin, 62 ps, is at ff with VDDA 1.08 V and DVDD 1.32 V, where the data arrive early and the master closes late. The setup margin is at least 391 ps.

The wider clock levels of commit f424af7 (doc/failures.md 2.21) were checked at the two corners with the smallest margins. At ff with VDDA 1.08 V and DVDD 1.32 V the master closes at 90 ps and opens at 196 ps, and the hold margin is 74 ps and the setup margin 660 ps. At ss with VDDA 1.32 V and DVDD 1.08 V the master closes at 164 ps and opens at 174 ps, and the hold margin is 238 ps and the setup margin 382 ps. These are the runs `signoff sim build/switching/setup.toml switching_setup --corner fast --samples 0 --at vdd=1.08` and `--corner slow --samples 0 --at vdd=1.32` of `make switching-setup` (about 4 minutes each). The other two rows have not been rerun.

The decoder's retiming outputs leave each u and ub pair from Q and Q_N of one sg13g2_dfrbp_1, so the bench now drives d and db the same way, and `make switching-setup-tied` adds the two runs with both supplies at one end. The results on the circuit of commit c8fd178 (the output stage of doc/failures.md 2.25, whose master and clock buffer are unchanged) are given in the following table, in the columns of the table above.

| Process | VDDA (V) | DVDD (V) | Arrival, earliest (ps) | Arrival, latest (ps) | Master closes (ps) | Master opens (ps) | Setup (ps) | Hold (ps) | Setup margin (ps) | Hold margin (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | 1.08 | 266 | 332 | 177 | 306 | 204 | 117 | 464 | 148 | 302 |
| ss | 1.08 | 1.32 | 156 | 196 | 130 | 320 | 190 | 94 | 613 | 62 | 308 |
| ss | 1.32 | 1.08 | 265 | 331 | 164 | 174 | 137 | 104 | 532 | 162 | 347 |
| ff | 1.32 | 1.32 | 121 | 141 | 80 | 139 | 85 | 53 | 774 | 68 | 272 |
| ff | 1.08 | 1.32 | 121 | 141 | 90 | 196 | 128 | 63 | 731 | 59 | 334 |
| ff | 1.32 | 1.08 | 170 | 199 | 108 | 132 | 95 | 61 | 706 | 109 | 296 |

The runs are `signoff sim build/switching/setup.toml switching_setup --corner slow --samples 0` and `--corner fast --samples 0` of `make switching-setup-tied`, and `--corner slow --samples 0 --at dvdd=1.32`, `--corner slow --samples 0 --at vdd=1.32`, `--corner fast --samples 0 --at vdd=1.08` and `--corner fast --samples 0 --at dvdd=1.08` of `make switching-setup`. The largest hold, 117 ps with both supplies at 1.08 V, is above the 87 ps of the flop and inverter drive, and the decoder's output hold budget is now 0.125 ns (Zantrel logic flow, section 2). The largest setup is 204 ps, inside the budget of 0.25 ns. The arrival here is counted from the launching flop's own clock pin. In the whole circuit the routed clock tree adds 177 ps at slow and 94 ps at fast before it, so the hold margin from the clk pin is larger by that much and the setup margin smaller (Zantrel logic flow, section 5).

The drivers sized to their loads (doc/failures.md 2.26, commit 31e2f6e) keep the master, its buffers and the clock buffer, and their slave keepers are 0.5 um instead of 1 um. The six runs above were made again on that circuit, run four and two at a time, and gave the figures in the following table, in the same columns. Only the two runs with both supplies at one end moved, by at most 9 ps of setup. The largest setup is 213 ps, inside the budget of 0.25 ns, and the largest hold 118 ps, inside the decoder's output hold budget of 0.125 ns.

| Process | VDDA (V) | DVDD (V) | Arrival, earliest (ps) | Arrival, latest (ps) | Master closes (ps) | Master opens (ps) | Setup (ps) | Hold (ps) | Setup margin (ps) | Hold margin (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | 1.08 | 266 | 332 | 176 | 306 | 213 | 118 | 455 | 148 |
| ss | 1.08 | 1.32 | 156 | 196 | 130 | 320 | 190 | 94 | 613 | 62 |
| ss | 1.32 | 1.08 | 265 | 331 | 164 | 174 | 137 | 104 | 532 | 162 |
| ff | 1.32 | 1.32 | 121 | 141 | 80 | 139 | 93 | 54 | 766 | 67 |
| ff | 1.08 | 1.32 | 121 | 141 | 90 | 196 | 128 | 63 | 731 | 59 |
| ff | 1.32 | 1.08 | 170 | 199 | 108 | 132 | 95 | 61 | 706 | 109 |

## 4 Switching figures of dac_function

dac_function prints three figures of the switching path beside the settled code error. `gate_fall_ps` is the time from the rising clk edge at the pin until the slowest falling switch gate stays within 20 mV of vl. `vl_pp_mv` is the peak-to-peak movement of vl over the code pattern. `held_move_lsb` is the largest move of the output of a code held for three cycles during the cycle in which the masters take a different code, compared with the cycle before, in which they took the same code. The move with the clock feedthrough left in is printed as `held_clock_move_lsb`. The following table gives the figures of the runs named below it.

| Corner | DVDD (V) | max_error_lsb | gate_fall_ps | vl_pp_mv | held_move_lsb | held_clock_move_lsb | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow | 1.08 | 0.085 | 649 | 40.2 | 0.083 | 0.95 | 495 |
| slow | 1.32 | 0.047 | 616 | 39.2 | 0.068 | 0.94 | 538 |
| typical | 1.08 | 0.070 | 421 | 63.4 | 0.056 | 0.86 | 463 |
| typical | 1.32 | 0.065 | 364 | 59.7 | 0.055 | 0.87 | 480 |
| fast | 1.08 | 0.038 | 342 | 74.4 | 0.002 | 0.003 | 578 |
| fast | 1.32 | 0.735 | 297 | 91.6 | 0.001 | 0.010 | 644 |
| slow, commit f424af7 | 1.08 | 0.069 | 669 | 24.7 | 0.004 | 0.005 | 432 |
| slow, commit f424af7 | 1.32 | 0.038 | 613 | 24.2 | 0.006 | 0.005 | 455 |
| typical, commit f424af7 | 1.08 | 0.046 | 423 | 39.7 | 0.005 | 0.004 | 489 |
| typical, commit f424af7 | 1.20 | 0.036 | 391 | 38.8 | 0.004 | 0.004 | 523 |
| typical, commit f424af7 | 1.32 | 0.035 | 372 | 38.8 | 0.004 | 0.004 | 491 |
| fast, commit f424af7 | 1.08 | 0.047 | 315 | 51.8 | 0.006 | 0.004 | 477 |
| fast, commit f424af7 | 1.32 | 0.037 | 269 | 51.7 | 0.005 | 0.004 | 524 |
| slow, commit c8fd178 | 1.08 | 0.099 | 629 | 23.2 | 0.010 | 0.006 | 638 |
| typical, commit c8fd178 | 1.20 | 0.024 | 358 | 37.3 | 0.003 | 0.005 | 759 |
| fast, commit c8fd178 | 1.32 | 0.031 | 261 | 49.4 | 0.005 | 0.005 | 829 |
| slow, commit 5a64602 | 1.08 | 0.109 | 845 | 18.5 | 0.008 | 0.006 | 583 |
| slow, commit 5a64602 | 1.32 | 0.066 | 818 | 18.8 | 0.007 | 0.006 | 704 |
| typical, commit 5a64602 | 1.08 | 0.038 | 449 | 30.4 | 0.005 | 0.005 | 638 |
| typical, commit 5a64602 | 1.20 | 0.034 | 421 | 30.3 | 0.005 | 0.005 | 674 |
| typical, commit 5a64602 | 1.32 | 0.036 | 422 | 30.3 | 0.005 | 0.005 | 748 |
| fast, commit 5a64602 | 1.08 | 0.034 | 322 | 40.0 | 0.004 | 0.004 | 682 |
| fast, commit 5a64602 | 1.32 | 0.032 | 301 | 39.9 | 0.004 | 0.004 | 729 |

The slow and typical rows come from `signoff sim signoff/zantrel.toml dac_function --corner slow,typical --samples 0 --at dvdd=1.08,1.32` on the circuit of commit c8dc4da and have not been rerun. The rows of commit f424af7 come from `signoff sim signoff/zantrel.toml dac_function --corner slow` and the same with `--corner typical` and `--corner fast`, which run the corner's own DVDD and both ends. Power at typical with DVDD 1.20 V is 9.99 mW on that commit, against 9.34 mW in the sign-off of commit eb87319, and 12.2 mW at fast with DVDD 1.32 V, where the power row does not apply. The fast rows come from `signoff sim signoff/zantrel.toml dac_function --corner fast --samples 0 --at dvdd=1.08,1.32` on the circuit of commit 3a15b7b, which adds the decoupling of vbc (2.18) and the output buffers (2.17). On the circuit of commit 66c168f, with the decoupling alone, the same command gave 0.039 LSB and 0.034 LSB, 10.7 mW and 11.1 mW, and a held clock move of 0.74 and 0.75 LSB.

The settled code error at fast read 0.82 LSB on the circuit of commit c8dc4da, because the common-source nodes of every cell rose together when the drivers resolved from the operating point, and the cascode gate line took about 40 ns to recover from that kick (2.18). vl moves over the pattern too, but it is not the path. In a probe run at fast with vl held at 0.35 V by a source, the drivers resolved at the operating point, vbc stayed at 0.551 V and the cascode current of a unary cell stayed within 0.1%.

The rows of commit c8fd178 have the output stage of doc/failures.md 2.25 and the routed decoder with its clock tree (Zantrel logic flow, section 5). They come from `signoff sim signoff/zantrel.toml dac_function --corner slow --samples 0 --at dvdd=1.08`, and the same with `--corner typical --at dvdd=1.2 -j 1` and `--corner fast --at dvdd=1.32`. Power at typical is 11.29 mW (9.40 mW from VDDA and 1.89 mW from DVDD), against 10.09 mW in the sign-off of commit 710f64a, and 13.77 mW at fast. The clock tree and buffers of the routed decoder and the larger output stages both add to it.

The rows of commit 5a64602 come from its sign-off, with the drivers sized to their loads (doc/failures.md 2.26) and a record of 56 ns, whose codes from 22 ns on are drawn independently. The slowest falling gate reaches vl later than before, 845 ps after the clk pin at slow with DVDD 1.08 V, because the NMOS pull-down to vl is 3 um (1.2 um in the binary drivers) and only finishes the tail below 0.65 V, where the switch is already off. vl moves less, because the smaller NMOS pull-downs pass each edge's charge to it more slowly.

The ripple rows stay far inside their limit on that commit. ripple_digital at typical reads 0.0059 LSB (1,625 s of analysis) and ripple_analog at slow 0.0010 LSB (1,212 s), from `signoff sim signoff/zantrel.toml ripple_digital --corner typical --samples 0` and `ripple_analog --corner slow`.

On the circuit of commit 3a15b7b the run at fast with DVDD 1.32 V reads 0.735 LSB and 12.8 mW, with an LSB of 1.265 mV instead of 0.917 mV (2.19). The held clock move is below 0.011 LSB at fast with both supplies.

## 5 Effect of vl on the output

The block bench `switching_output` switches the analog core between codes 0, 15, 240 and 255 and runs twice, first with the driver rail alone and then with vl held at the first run's mean through a 1 mohm source. `vl_effect_lsb` is the largest difference between the two runs at the sampling instants, less its mean, in LSB. `make switching-output` runs it at the three corners.

At typical, with vl moving 61.5 mV peak to peak in the first run, `vl_effect_lsb` is 0.012 LSB (238 s of analysis printed at the end of the deck), well under the 0.1 LSB allowed for the movement of vl. The slow and fast corners of this bench have not been run on the final circuit.

## 6 Settling of a full-scale step

step_response switches the whole circuit between codes 0 and 255 and reads the time from the rising clk edge at the pin until the output last enters the 0.5 LSB band around each held level. The ck and ckb edges kick the held slave nodes by 50 to 90 mV in every cycle. With the output stage on s and sb directly, the on switch gates moved by about 4 mV, and the held output left the band for about 200 ps after every clock edge. With the buffered output stage the on gate of a held code moves by 0.04 mV peak to peak in a probe run at typical. The results are given in the following table.

| Corner | settle_rise_ns | settle_fall_ns | settle_ns | CPU (s) |
|---|---|---|---|---|
| typical, commit c8dc4da | 2.81 | 0.81 | 2.81 | 203 |
| typical, commit 66c168f | 2.89 | 0.95 | 2.89 | 236 |
| slow, commit 66c168f | not measured | not measured | not measured | 238 |
| typical, commit 4b68bcf | 0.72 | 0.70 | 0.72 | 232 |
| slow, commit 4b68bcf | not measured | not measured | not measured | 240 |
| typical, commit 15d180e, extracted array | 0.87 | 0.84 | 0.87 | 191 |
| slow, commit 15d180e, extracted array | 1.07 | 1.05 | 1.07 | 198 |
| typical, commit f424af7, extracted array | 0.52 | 0.54 | 0.54 | 210 |
| slow, commit f424af7, extracted array | 0.74 | 0.74 | 0.74 | 211 |
| fast, commit f424af7, extracted array | 0.41 | 0.42 | 0.42 | 188 |
| typical, commit c8fd178, extracted array | 0.55 | 0.57 | 0.57 | 300 |
| slow, commit c8fd178, extracted array | 0.74 | 0.75 | 0.75 | 288 |
| fast, commit c8fd178, extracted array | 0.43 | 0.44 | 0.44 | 273 |
| ss, -40 C, 1.08 V, bcs passives, commit c8fd178, extracted array | 0.67 | 0.67 | 0.67 | 297 |
| ff, 105 C, 1.32 V, wcs passives, commit c8fd178, extracted array | 0.51 | 0.52 | 0.52 | 241 |

The runs are `signoff sim signoff/zantrel.toml step_response --corner typical --samples 0` and the same with `--corner slow`. At slow the record ended outside the band, so the reader gave no value. On the circuit of commit 4b68bcf the output of the falling step at slow is still 0.5 LSB outside the band 0.6 ns after the edge, where the record ends, so the settling row is open at slow. The fast corner was not run.

The rows on the extracted array come from `signoff sim signoff/zantrel.toml step_response --corner typical`, and the same with `--corner slow` and `--corner fast`, with one ngspice thread each. On the circuit of commit 15d180e the rising gate finished its edge slowly through the pull-up and the head, the common-source nodes dipped below their level, and the output overshot by 5.7 LSB at slow before it settled (doc/failures.md 2.23). The wider output stage, buffers and clock levels of commit f424af7 take the falling switch gate at slow from 613 ps to 538 ps after the clk pin, and the settling row is met at every corner. On that commit dac_function at slow reads 0.069 LSB with DVDD 1.08 V, against 1.07 LSB in the sign-off of commit eb87319, where the code was read at the next switching edge before it had settled (section 4).

The rows of commit c8fd178 have the routed decoder and the output stage of doc/failures.md 2.25. The typical and slow rows come from `signoff sim signoff/zantrel.toml step_response --corner typical --samples 0` and the same with `--corner slow`, and the fast row from a copy of the deck with the inner nodes saved. The two rows with crossed passives come from `signoff sim signoff/crossed_settling.toml step_response --corner slow_passives_bcs --samples 0` and the same with `--corner fast_passives_wcs`. That configuration holds only those two corners, the bench and the row settling_crossed (at most 0.8 ns), so CI judges the whole circuit there.

At ss with bcs passives the old output stage gave 0.825 ns, because the step overshot by 1.16 LSB (doc/failures.md 2.25). The falling switch gate follows the slave node that rises one clock level later and was lifted to 1.17 V by the input edge of its output stage, so the gates crossed at 1.03 V and the common-source nodes rose by 65 mV and then dipped while the rising gate finished. The pull-ups are now 12 um behind a 30 um head, and the buffers of the falling gate one step larger. The gates cross at 0.99 V and the overshoot is 0.42 LSB. The attempts are listed in the following table, each from a copy of step_response with the inner nodes saved at ss, -40 C, 1.08 V with bcs passives. The first row has the synthesised decoder and the others the routed one.

| Output stage | Overshoot (LSB) | settle_ns | CPU (s) |
|---|---|---|---|
| 8 um pull-ups, 20 um head, buffers 3/2, 8/4, 2/3 um, 4 um PMOS to vssa | 1.16 | 0.825 | 300 |
| the same | 1.15 | 0.788 | 313 |
| buffers 3/3, 10/4, 2/4 um, 6 um PMOS to vssa | 1.55 | 0.790 | 314 |
| buffers 3/4, 12/4, 2/6 um, 8 um PMOS to vssa | 4.13 | 0.876 | 302 |
| 12 um pull-ups, 30 um head | 0.68 | 0.774 | 307 |
| 12 um pull-ups, 30 um head, buffers 3/3, 10/4, 2/4 um, 6 um PMOS to vssa (kept) | 0.42 | 0.675 | 303 |
| 12 um pull-ups, 30 um head, buffers 3/4, 12/4, 2/6 um, 8 um PMOS to vssa | 1.23 | 0.791 | 284 |

At the locked slow corner the step has no overshoot. The output approaches its level from below with a time constant near 40 ps, and 0.75 ns leaves 50 ps of margin. The switch gates cross about 450 ps after the clk pin, 131 ps of which is the clock buffer, so settling in 0.56 ns would need the crossing about 190 ps earlier, which no resizing of the present stages has given (doc/failures.md 2.24).

