# Zantrel

Zantrel is an 8-bit, 1 GS/s segmented current-steering DAC hard macro on IHP SG13G2, for the transmit equalizer of a short-reach optical link. The four MSBs drive 15 unary cells of 16 LSB through a thermometer decoder, and the four LSBs drive binary cells of 1, 2, 4 and 8 LSB. The LSB is 10 uA, so the full scale of 2.55 mA into two on-macro 50 ohm rppd loads gives 1 mV differential per LSB. Every unary cell has a 5-bit trim DAC of 1.25 uA steps, set in production by an on-chip amplitude calibration against the binary segment plus one LSB, and read out on a scan pin for fuse programming.

The whole DAC is hand-written SPICE at transistor level on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The decoder and the trim sequencer are synthesisable SystemVerilog. The decoder is synthesised to sg13g2_stdcell and simulated at transistor level, and the sequencer runs in ngspice through d_cosim with Icarus. The current-cell array is drawn by a gdstk script in common centroid with a ring of dummies (`layout/README.md`), and the whole-circuit benches simulate its extraction.

A behavioural model in Python (`zantrel/model.py`) takes its parameters from block runs of the same corner and mismatch sample. It reproduces the trim search and gives INL, DNL and SFDR by coherent FFT, and it is compared with the transistor INL on the same sample. The datasheet is `doc/datasheet.md`.

## 1 Block diagram

```
            DVDD                                   VDDA
  d[7:0] --> predecode --> register --> thermometer --> retiming --+--> 20 latch drivers --> cell_array --> outp, outn
  clk ----+-----------------------------------------------------  |     (master-slave,       15 unary (14 LSB    50 ohm rppd
          |                                                       |      park, vl..VDDA)      + 5-bit trim)      to VDDA,
          +--> clock_buffer (VDDA, joined tree levels) -----------+                           4 binary, spare    0.5 pF pads
                                                                                                  |   |
  iref --> bias (wide-swing cascode) --> vbn, vbc      driver_rail --> vl              sense_a  sense_b (2 kohm rppd pair)
                                                                                           |   |
  cal_clk, cal_start, cal_one, cal_cell --> sequencer (DVDD) <-- comparator <-- preamp (auto-zero, cap_cmim storage)
                                              |  park, trim[74:0], scan_out, cal_busy
```

## 2 Results

Every row of the specification is listed with its figure and the run that made it. The current-cell array is drawn (`layout/README.md`), and every whole-circuit bench simulates its extraction: Magic's extraction with the capacitance of every wire, in which the parallel fingers of each schematic device are merged into one instance (`layout/merge_extracted.py`), so the figures below marked "extracted" come from the drawn array with the rest of the circuit on its schematic. The rows not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

The figures come from one run of `.ci/run` on a clean clone of commit dbf3e63 with the locked files beside it, on 8 cores. `cell_array.toml` ended in SIGNOFF PASS, with the layout fault caught by lvs, and `zantrel.toml` also in SIGNOFF PASS, with every row of the specification met. The three planted faults of that configuration were caught: the crossed clock phases of one latch driver by sfdr (34.5 to 36.1 dBc in all six runs), the scan sent MSB first by logic_bench (106 failures) and the crossed comparator latch by comparator_decision (4 of 4 wrong at every corner). The sign-off of both configurations took 4,400 s and the whole `.ci/run` 74.6 minutes (4,474 s), on a machine that also carried one recorded run outside CI. Each row's corners and mismatch samples are those of the locked limits, and the margin is the limit less the worst figure. "Model" rows come from the behavioural model with parameters from the model bench's block runs of the same corner and sample, and "routed" rows from the decoder and sequencer routed by the OpenROAD flow.

The table below gives each row.

| Row | Limit | Figure | Margin | Where | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 0.5 LSB | 0.038 LSB | 0.46 LSB | typical | extracted | met |
| function | at most 0.5 LSB | 0.035 to 0.049 LSB at typical and fast, 0.045 LSB (DVDD 1.32 V) and 0.070 LSB (DVDD 1.08 V) at slow | 0.43 LSB | every corner, DVDD 1.08 V and 1.32 V | extracted | met |
| power | at most 12 mW | 10.09 mW | 1.91 mW | typical | extracted | met |
| inl | at most 0.6 LSB | 0.15 to 0.21 LSB at typical, 0.13 to 0.23 LSB at slow, 0.16 to 0.20 LSB at fast | 0.37 LSB | 4 samples a corner | extracted | met |
| dnl | at most 0.5 LSB | 0.09 to 0.15 LSB | 0.35 LSB | 4 samples a corner | extracted | met |
| inl_untrimmed | reported | 0.04 to 0.13 LSB | | 4 samples a corner | extracted | reported |
| settling | at most 0.8 ns | 0.54 ns typical, 0.75 ns slow, 0.42 ns fast | 0.05 ns | every corner | extracted | met |
| trim_search | at most 0.25 LSB | 0.020 to 0.048 LSB | 0.20 LSB | 2 samples a corner | extracted | met |
| ripple_digital | at most 0.5 LSB | 0.0056 LSB typical, 0.0011 LSB slow, 0.0010 LSB fast | 0.49 LSB | every corner | extracted | met |
| ripple_analog | at most 0.5 LSB | 0.0007 to 0.0010 LSB | 0.50 LSB | every corner | extracted | met |
| sfdr | at least 52 dBc | 65.4 to 65.6 dBc at typical and fast, 64.5 and 65.4 dBc at slow | 12.5 dB | 2 samples a corner | model | met |
| sfdr_stretch | at least 58 dBc | the same figures | 6.5 dB | 2 samples a corner | model | met |
| model_agreement | at most 0.15 LSB | 0.013 and 0.017 LSB | 0.13 LSB | 2 samples at typical | model and extracted | met |
| logic_bench | no failure | 0 failures (decoder codes, nine searches, 675 scan bits read back) | | RTL | Icarus | met |
| logic_reset | no unknown output | 0 unknown outputs | | RTL | Icarus | met |
| logic_route | no violation | 0 | | routed | OpenROAD | met |
| logic_setup | at least 0 ns | 0.024 ns | 0.024 ns | slow and fast Liberty, 5% derate | routed | met |
| logic_hold | at least 0 ns | 0.053 ns | 0.053 ns | slow and fast Liberty, 5% derate | routed | met |
| comparator_decision (the project's own) | no wrong decision | 0 of 4 wrong | | every corner | schematic comparator | met |
| dnl of the array alone (cell_array.toml) | at most 0.5 LSB | 0.020 to 0.033 LSB | | 2 samples a corner | extracted | met |

The model's SFDR is held near 65.5 dBc by the rounding of the full-scale test tone to 8-bit codes: the same record with ideal cells gives 65.6 dBc, so the circuit's own errors lie below that spur at this tone. Its INL agrees with the transistors' within the figure above, code by code, on the same sample and trim codes.

The run printed the figures that the design review asked for, at every corner. The slowest falling switch gate comes within 20 mV of vl 278 to 670 ps after the clk pin edge (`gate_fall_ps`), vl moves by 24 to 52 mV peak to peak over the dac_function pattern (`vl_pp_mv`), and a held output moves by at most 0.006 LSB while the masters take another code (`held_move_lsb`, against 0.25 LSB). In static_linearity the superposition error is at most 0.004 LSB, the two reads of each code differ by at most 0.002 LSB and the tester's reads of the trim chain by at most 0.001 LSB. In trim_cosim the on-chip search reaches the code that the tester method takes from the same session's currents in 3 of 3 cells in all six runs, with an auto-zero residual of 0.15 to 0.28 mV. The CPU time of every run is in `doc/runtime.md`.

The recorded runs outside CI are in `runs/`. `make search` searched all 15 unary cells through the sequencer in d_cosim at typical without mismatch: every cell ended at code 16, within 0.0006 LSB of the reference, with the tester method on the same code in 15 of 15 cells (42.9 CPU minutes, `runs/search/typical.md`). `make top` runs the macro of `circuit/zantrel.sp` with the standard-cell sequencer at typical and slow. Its one earlier run (`runs/top/typical.md`, 62 CPU minutes, commit 8c1699c) failed because ngspice 45 read the dvdd at the end of the sequencer's 189-word instance line as the parameter of that name, which left the sequencer's cells unpowered. The sequencer now takes its supplies first, and a copy of the deck stopped at 40 ns at typical shows it leaving idle at the first cal_clk edge after cal_start. With the sequencer powered, its 11,100 MOS instances take about 0.22 s a Newton iteration, so a whole run needs about 6 CPU hours a corner and has not completed (`doc/failures.md` 7.2, `signoff/pending`).

The switching path was resized after the drawn array put 150 ps on its load, and settling went from 0.87, 1.07 and 0.78 ns to 0.54, 0.74 and 0.42 ns at typical, slow and fast (`doc/switching.md`, `doc/failures.md` 2.20 to 2.24). The trim bits now turn off in 2.4 to 3.3 ns instead of up to 30 ns in the drawn array, which the on-chip search needs between a bit and its next comparison (`doc/failures.md` 3.17).

The block budgets (unit and trim unit sigma, cell sigma, sense pair, preamp and comparator threshold, driver skew and the turn-off of a trim bit) are met at the three corners with fixed-seed samples (`doc/budgets.md`), and the rail loop's damping row of the project's own is met (`benches/blocks/blocks.toml`). Each block's shortest bench was also run at the crossings of the specified ranges (`doc/crossed.md`). The unit sources keep less than the plan's 50 mV above Vdsat at the fast corners, and one driver's clk-to-switch delay exceeds the plan's 300 ps at ss with bcs passives, which are listed in `signoff/pending`.

The differential output of the whole circuit at the typical corner is shown below against the ideal code levels. The plot is generated by `scripts/plot_output.py` from the typical run of dac_function in the sign-off of commit 710f64a, on the extracted array.

![dac_function at typical](doc/dac_function_typical.png)

The drawn array's unit sites are shown below, generated by `make layout`.

![cell_array floorplan](doc/cell_array_floorplan.png)

## 3 Ports

The macro's ports are listed in the following table. DVDD-domain inputs reach the analog blocks only at NMOS gates, so any pairing of the two supplies from 1.08 V to 1.32 V is read correctly.

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.08 V to 1.32 V |
| dvdd, dvss | supply | digital | 1.08 V to 1.32 V, independent of VDDA |
| iref | input | analog | 10 uA into the pin, which sits at 0.55 to 0.72 V over the corners, so the source needs 0.36 V of compliance below VDDA at 1.08 V (datasheet section 3.3) |
| clk | input | DVDD | 1 GHz sample clock |
| d[7:0] | input | DVDD | offset-binary code, registered on the rising edge of clk |
| outp, outn | output | analog | into the on-macro 50 ohm loads; one code step moves v(outn) - v(outp) by 1 mV |
| trim[74:0] | input | DVDD | static trim codes, five bits a unary cell, cell 0 in bits 4:0, LSB first |
| rst_n | input | DVDD | asynchronous reset of the logic |
| cal_clk | input | DVDD | sequencer clock, 125 MHz |
| cal_start, cal_one, cal_cell[3:0] | input | DVDD | start a search of all cells, or of cell cal_cell alone |
| cal_busy, scan_out | output | DVDD | search or scan under way, serial codes |

A code is registered on a rising edge of clk, retimed on the next one, and switched by the latch drivers on the edge after that, so the outputs change two cycles after the input register. d must arrive at the pins within 0.50 ns after a rising edge of clk and may change no earlier than 0.10 ns after it, which is what the OpenROAD flow times the decoder against (`doc/logic.md`). The two MSB pairs pass one gate of predecoding ahead of the input register, so d should come straight from a flop of the link's logic clocked within about 0.1 ns of the clk pin.

### 3.1 Trim search and scan

With the data clock stopped, a rising edge of cal_start starts a search of every unary cell, or of cell cal_cell alone while cal_one is high. The sequencer takes a rising edge only after it has sampled cal_start low at a rising edge of cal_clk since the last reset, so a cal_start held high through a reset starts nothing. A cal_start seen while cal_busy is high is ignored, and a cal_cell above 14 is refused with no code changed. Each cell is parked with the four binary cells, and each of its five decisions is an auto-zero phase of the preamp followed by one comparison, MSB first. A half-step source of 0.625 uA on the reference side makes the search end on the nearest code.

After the last decision cal_busy stays high while exactly 75 bits leave on scan_out, trim bit 0 first (cell 0 LSB first, cell k in bits 5k+4 to 5k), one bit per rising edge of cal_clk. Bit i is valid from rising edge E(i) to E(i+1), where E(0) is the edge that ends the last decision, so a receiver clocked on the rising edge takes bit i at E(i+1). cal_busy falls at E(75). The trim outputs follow the trim pins until the first search, and carry the searched codes from then until reset.

## 4 Using it

The tools must be on the PATH: ngspice 45 with its shared library, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD, Python 3 and the `signoff` command, and `FLOW_HOME` must hold the OpenROAD flow scripts with the ihp-sg13g2 platform. `signoff` is a required tool. It runs the benches at the locked corners and judges every row, and only its last line SIGNOFF PASS is signed off.

The DAC is run at typical with `make demo`, and its tests with `make test`. Both build what they need first. The whole sign-off is `make signoff`, which takes about an hour on 8 cores.

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make all` | decoder netlist, sequencer, the array's GDS, its extraction and the merged netlist that the benches simulate |
| `make test` | the pytest suite and the Icarus benches of the decoder and sequencer (logic_bench, logic_reset), failing on any failure or unknown output |
| `make demo` | dac_function at typical, with a plot of the output in `build/dac_function_typical.png` |
| `make layout` | the array's GDS in `build/layout/`, the floorplan plot and the systematic error of the placement |
| `make budgets` | block benches with fixed-seed samples at the three corners, written to `doc/budgets.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/crossed.md` |
| `make switching-setup`, `make switching-setup-tied`, `make switching-output` | master setup and hold with the supplies apart and with both at one end, and the effect of vl on the output (`doc/switching.md`) |
| `make cells-check` | block benches of the current cells at the three corners |
| `make tables` | the gm/ID, fT and delay tables |
| `make datasheet-plots SOURCE=... LABEL=...` | the datasheet's curves from the spec folder of a recorded sign-off (`scripts/datasheet_plots.py`) |
| `make top` | the whole macro with the standard-cell sequencer at typical and slow: reset, a search of cell 7, the scan read back into its trim pins, a reset and four codes at 1 GS/s, each checked, recorded in `runs/top/CORNER.md` (about 6 CPU hours a corner) |
| `make decoder-routed` | the decoder through the OpenROAD flow, and its routed netlist with clock tree and wire capacitance written to `flow/decoder/routed.sp`, which the benches simulate |
| `make search` | trim_cosim at typical with every unary cell searched, through the sign-off configuration, recorded in `runs/search/typical.md` |

CI runs `.ci/run`, which installs what it uses, runs `make all` and `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`: `zantrel.toml` (every row of the specification and the project's own rows, kind models), `cell_array.toml` (the drawn array, kind analog) and `crossed_settling.toml` (settling with the passives at the opposite corner of the transistors). The configurations other than `zantrel.toml` run beside it on one core each.

## 5 Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the levels zantrel_analog and zantrel_core |
| layout/ | the gdstk script of the array and the merge of its extraction |
| rtl/ | decoder and sequencer in SystemVerilog |
| synth/, scripts/ | decoder and sequencer synthesis and their netlist writer, sizing tables, plots, the generators of the block pages |
| flow/ | OpenROAD flow settings and constraints of the decoder and the sequencer, and the timing of the routed blocks (`doc/logic.md`) |
| benches/ | the sign-off benches and their post scripts, block benches and their configurations in benches/blocks/, the d_cosim glue in benches/cosim/ |
| tables/ | gm/ID, gm/gds, fT, Vdsat and delay tables at the three corners, generated by `make tables` |
| zantrel/ | the behavioural model, measurement code and the ngspice session used by the tester procedure |
| tb/, tests/ | the Icarus benches of the decoder and sequencer, the pytest suite and the planted faults (tests/faults/) |
| runs/ | generated records of single runs, such as the search of every unary cell |
| doc/ | datasheet, design review, design failures, switching path, block budgets, crossed corners, run times |
| signoff/ | the sign-off configurations, the locked limits and the pending list |

## 6 Package notes

Python packages come from PyPI (numpy, pytest, matplotlib and gdstk, in `requirements.txt`). Every tool is used where the machine has it, and nothing is copied from the kit into the repository.
