# Zantrel logic flow

The decoder and the sequencer are placed and routed by the OpenROAD flow scripts in `$FLOW_HOME` on the ihp-sg13g2 platform, from the netlists that `synth/decoder.tcl` and `synth/sequencer.tcl` write. The transistor benches and `circuit/zantrel.sp` take their SPICE netlists from the same synthesis, so the routed logic and the simulated logic hold the same cells. The command bench `logic_flow` (`benches/logic_flow.py`) runs the flow of each block to routing under `build/flow/`, extracts the routed wires with the flow's RC rules, and times each block in `flow/timing.tcl` at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of sg13g2_stdcell, with the derates set to 0.95 early and 1.05 late on cells and wires. Both corners take the flow's one nominal extraction.

## 1 Flow settings

The settings shared by both blocks are in `flow/common.mk`, and each block's own in `flow/BLOCK/config.mk`. The following table lists those that depart from the platform's defaults.

| Setting | Value | Reason |
|---|---|---|
| Liberty | the kit's slow, fast and typical views | the views that synthesis maps to, not the platform's older copies |
| CORNERS | slow fast | the flow repairs both corners, not one |
| MAKE_TRACKS | tracks on the 0.48 um and 0.42 um pitches | the platform's tracks miss the cell grid |
| CORE_AREA | starts at 20.16 um, a multiple of both pitches | cell pins on the tracks |
| CELL_PAD_IN_SITES_* | 2 in global, 1 in detailed placement | fewer first-pass router violations on Metal2 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree |
| FILL_CELLS | fill cells alone | decap cells break rule M1.b |
| HOLD_SLACK_MARGIN | 0.05 ns | |
| OR_SEED, NUM_CORES | 1, 2 | fixed seed, at most two cores |
| Decoder: BUFFER_PORTS_ARGS | -inputs | the outputs go to the latch drivers inside the macro, and an output buffer costs 0.1 ns |
| Decoder: CTS_BUF_LIST | sg13g2_buf_8 | less clock insertion than buf_4 |
| Decoder: POST_CTS_TCL | a hold repair allowed past the setup rule | the flow backs out every hold buffer while any setup slack is negative |
| Decoder: DONT_USE_CELLS | the three delay cells | a delay cell fixing hold at d fails setup at slow |

With the default tracks the sequencer took 16.6 minutes of wall time to route on two cores. With the tracks, the aligned core and the padding above it takes about 5 minutes.

## 2 Constraints

Every delay of the decoder counts from the edge at the clk pin, which also clocks the latch drivers through the analog clock buffer. The constraint files hold the values with their reasons (`flow/decoder/constraint.sdc`, `flow/sequencer/constraint.sdc`), and the following table gives their sources.

| Ports | Clock | Max (ns) | Min (ns) | Source |
|---|---|---|---|---|
| d, rst_n (decoder) | clk, 1 ns | 0.50 in | 0.10 in | half the period to the link's flop and wire, as the benches give it, and the fast corner's clock-to-output of sg13g2_dfrbpq_1 |
| u, ub, b, bb | clk | 0.25 out | -0.125 out | master setup of 228 ps at the worst supply skew and hold of 117 ps with both supplies at 1.08 V, against the clk pin (Zantrel switching path, section 3) |
| cal_start, cal_one, cal_cell, rst_n | cal_clk, 8 ns | 4.0 in | 0.10 in | half the period to the test controller |
| trim_pins | cal_clk | 1.0 in | 0.10 in | static fuse levels, timed through the pass to trim |
| cmp | cal_clk | 5.0 in | 0.10 in | cmp_clk within 2 ns, then 3 ns for the comparator, which takes 1.3 ns from 20 mV at slow |
| cal_busy, scan_out | cal_clk | 4.0 out | -0.10 out | the receiver takes them on the next rising edge |
| park, trim, spare_cal, half, pre_en, az | cal_clk | 4.0 out | 0 out | the analog side acts on them a period or more later |
| cmp_clk | cal_clk | 6.0 out | 0 out | its delay comes out of the comparator's time |

The clock uncertainty for setup is 20 ps on clk, for the cycle-to-cycle jitter of the link's clock, and 50 ps on cal_clk. The decoder's outputs carry 12 fF (a master write gate and 50 um of wire, as in the master setup bench), and the sequencer's outputs to the array 50 fF.

## 3 Results

The figures of the bench are given in the following table. Slack is the worst at the corner, and the route violations are the DRC and antenna violations that the detailed router leaves.

| Block | Route violations | Setup, slow (ns) | Setup, fast (ns) | Hold, slow (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| decoder | 0 | 0.024 | 0.303 | 0.065 | 0.083 |
| sequencer | 0 | 0.399 | 1.421 | 0.053 | 0.064 |

The worst setup path of the decoder runs from the clk pin through two levels of the clock tree (0.30 ns) and a retiming flop (0.40 ns into its output wire) to u, against 0.73 ns. The worst hold of the sequencer is on an input path at the slow corner, where its clock tree of 117 flops takes 0.63 ns.

The bench took 531 s of CPU and 358 s of wall time on two cores, of which the detailed routing of the sequencer took 347 s, against the plan's 5 CPU minutes. Its first pass leaves about 400 violations, most of them on Metal2 beside o21ai and nand2 cells, and each further pass takes about a minute. A lower placement density (0.45) and wider padding left the first pass unchanged.

## 4 Decoder changes for 1 GHz

The decoder of commit 34a416a did not close at the slow corner. Its retiming outputs missed setup by 0.16 ns. The clock tree took 0.36 ns, the flop 0.33 ns, the inverter of the complement 0.06 ns and the flow's output buffer 0.14 ns, against 0.73 ns. Without the output buffer and with buf_8 clock buffers the outputs met by 0.02 ns, but the thermometer between the registers (two gate levels after a fanout buffer) missed by 0.018 ns, and the flow backed out the hold buffers that d needed.

Moving the whole thermometer ahead of the input register closed the path between the registers, but it left d only 0.4 ns of the link's budget, and step_response at slow took 1.68 ns to settle, because some unary bits reached the input register one cycle late in the transistor bench. That version was dropped.

The decoder now has two changes. Each pair of MSBs is predecoded to a three-bit thermometer ahead of the input register (one gate), so one AND-OR gate is left between the registers. The complements are registered, and synthesis puts each on the Q_N output of its true bit's sg13g2_dfrbp_1 (`synth/decoder_flops.v`), so every output leaves a flop with no gate after it. The decoder has 29 flops and 1094 transistors (27 and 994 before). The latency and the reset state are unchanged, and the synthesised netlist gave the same outputs as the RTL of commit 34a416a in a probe run in Icarus with the kit's Verilog models (all 256 codes, 3,744 random ones and a reset).

The transistor benches that were run on the new decoder are listed in the following table, each once at one corner with no mismatch and the extracted array.

| Bench | Corner | Figure | New decoder | Sign-off of commit 710f64a |
|---|---|---|---|---|
| dac_function | typical, DVDD 1.20 V | max_error_lsb | 0.038 | 0.036 |
| dac_function | typical, DVDD 1.20 V | power_mw | 10.09 | 10.03 |
| dac_function | typical, DVDD 1.20 V | gate_fall_ps | 389 | 391 (commit f424af7) |
| step_response | slow | settle_ns | 0.745 | 0.74 |
| switching_decoder | slow_cold_high, slow_passives_bcs | errors | 0, 0 | 0 |

The other rows of the sign-off have not been rerun on this decoder.

## 5 Routed decoder in the transistor benches

The transistor benches simulate the decoder as the flow routed it. `make decoder-routed` runs the flow of the decoder once with the settings of section 1 (about 75 CPU seconds), writes the routed netlist and the flow's extraction of its wires (`flow/decoder/export.tcl`), and converts both with `scripts/decoder_netlist.py` into `flow/decoder/routed.sp`. Each routed net carries its extracted wire capacitance to dvss as one lumped capacitor, and the wire resistance is left out. The file is kept in the repository, so `make all` runs no flow, and it holds a SHA-256 digest of the RTL, the synthesis script, the flow settings and its own generator. `tests/test_decoder_routed.py` fails when that digest no longer matches, and checks that every flop is clocked through the routed clock tree. The netlist is described in the following table.

| Item | Routed decoder |
|---|---|
| Flops | 29 sg13g2_dfrbp_1 |
| Clock tree | one sg13g2_buf_8 at the clk pin driving 8 sg13g2_buf_8, each clocking 3 or 4 flops |
| Other cells added by the flow | 20 sg13g2_buf_1 (input and hold buffers), 5 further sg13g2_buf_8, one sg13g2_buf_16 and one sg13g2_buf_2 (fanout) |
| Transistors | 1244 (1094 in the synthesised netlist) |
| Wire capacitance | 0.40 pF over 110 nets, 8.3 fF on clk, 21 fF on the clock root, 1.9 to 5.7 fF on each leaf |

The synthesised netlist tied clk to all 29 flops directly. In the whole-circuit benches the clk pin then carried their clock inputs, and at ss, -40 C and 1.08 V the pin's rising edge crossed half DVDD 32 ps later and reached 90% only after about 600 ps (81 ps with the routed decoder), so ck rose 174 ps after the clk pin instead of 131 ps. The retiming outputs also left the flops without the clock insertion of the routed block, about 0.3 ns early.

The block bench `switching_decoder` gives the delay from the clk pin to the retiming outputs on transistors, with no decoder errors at either corner, as given in the following table. The figures come from `signoff sim benches/blocks/crossed.toml switching_decoder --corner slow_passives_bcs,fast_passives_wcs --samples 0 -j 1` on commit c8fd178 (the passives of these corners do not reach the decoder), and the synthesised column from the same bench with the netlist of `build/gen/decoder.json`.

| Transistors, DVDD | Routed, clk to u14 (ps) | Routed, clk to ub14 (ps) | Routed, clk to b0 (ps) | Synthesised, clk to u14 (ps) |
|---|---|---|---|---|
| ss, -40 C, 1.08 V | 607 | 587 | 610 | 430 |
| ff, 105 C, 1.32 V | 266 | 258 | 268 | 172 |

The routed clock tree thus adds 177 ps at slow and 94 ps at fast on transistors. The master setup at slow with the supplies apart is 228 ps (Zantrel switching path, section 3), so the slowest routed output at 610 ps leaves 162 ps before the next edge at the clk pin on transistors, against the flow's 0.024 ns of setup slack, which holds the Liberty slow corner at 125 C and the 5% derate.

With the output hold budget at 0.125 ns the routed decoder is the same as with 0.100 ns (`make decoder-routed` on commit 18e0a44 gives the same netlist), and `flow/timing.tcl` on it gives the figures of section 3 unchanged, 0.024 ns and 0.303 ns of setup slack and 0.065 ns and 0.083 ns of hold slack at slow and fast, whose worst hold paths start at d. The retiming outputs keep 0.109 ns of hold slack at fast and 0.425 ns at slow.
