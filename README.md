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

The figures come from one run of `.ci/run` on a clean clone of commit 5a64602 with the locked files beside it, on 8 cores. `cell_array.toml` and `crossed_settling.toml` ended in SIGNOFF PASS, the layout fault caught by lvs, and `zantrel.toml` in SIGNOFF OPEN: every row of the specification is met, the three planted faults are caught (the crossed clock phases of one latch driver by sfdr, the scan sent MSB first by logic_bench and the crossed comparator latch by comparator_decision), and what failed is the two rows of the project's own listed in `signoff/pending`. The sign-off took 3,224 s and the whole `.ci/run` 54 minutes, and the CPU time of every run is in `doc/runtime.md` section 5. Each row's corners and mismatch samples are those of the locked limits, and the margin is the limit less the worst figure. "Model" rows come from the behavioural model with parameters from the model bench's block runs of the same corner and sample, and "routed" rows from the decoder and sequencer routed by the OpenROAD flow. The whole-circuit benches simulate the routed decoder with its clock tree and wire capacitance.

The table below gives each row of the specification.

| Row | Limit | Figure | Margin | Where | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 0.5 LSB | 0.034 LSB | 0.47 LSB | typical | extracted | met |
| function | at most 0.5 LSB | 0.032 to 0.038 LSB at typical and fast, 0.066 LSB (DVDD 1.32 V) and 0.109 LSB (DVDD 1.08 V) at slow | 0.39 LSB | every corner, DVDD 1.08 V and 1.32 V | extracted | met |
| power | at most 12 mW | 11.89 mW with pseudo-random codes, drawn independently and uniformly each cycle (7.53 of the 19 latch drivers toggling a cycle) | 0.11 mW | typical | extracted | met |
| inl | at most 0.6 LSB | 0.13 to 0.23 LSB at typical, 0.13 to 0.22 LSB at slow, 0.16 to 0.30 LSB at fast | 0.30 LSB | 4 samples a corner | extracted | met |
| dnl | at most 0.5 LSB | 0.13 to 0.15 LSB | 0.35 LSB | 4 samples a corner | extracted | met |
| inl_untrimmed | reported | 0.04 to 0.12 LSB | | 4 samples a corner | extracted | reported |
| settling | at most 0.8 ns | 0.543 ns typical, 0.751 ns slow, 0.425 ns fast | 0.049 ns | every corner | extracted | met |
| trim_search | at most 0.25 LSB | 0.020 and 0.067 LSB at typical, 0.026 and 0.048 LSB at slow, 0.027 and 0.088 LSB at fast | 0.16 LSB | 2 samples a corner | extracted | met |
| ripple_digital | at most 0.5 LSB | 0.076 LSB typical, 0.048 LSB slow, 0.103 LSB fast | 0.40 LSB | every corner | extracted | met |
| ripple_analog | at most 0.5 LSB | 0.0008 to 0.0010 LSB | 0.50 LSB | every corner | extracted | met |
| sfdr | at least 52 dBc | 65.1 and 65.4 dBc at typical, 65.3 and 63.7 dBc at slow, 65.3 and 65.4 dBc at fast | 11.7 dB | 2 samples a corner | model | met |
| sfdr_stretch | at least 58 dBc | the same figures | 5.7 dB | 2 samples a corner | model | met |
| model_agreement | at most 0.15 LSB | 0.013 and 0.015 LSB | 0.13 LSB | 2 samples at typical | model and extracted | met |
| logic_bench | no failure | 0 failures | | RTL | Icarus | met |
| logic_reset | no unknown output | 0 unknown outputs | | RTL | Icarus | met |
| logic_route | no violation | 0 | | routed | OpenROAD | met |
| logic_setup | at least 0 ns | 0.024 ns | 0.024 ns | slow and fast Liberty, 5% derate | routed | met |
| logic_hold | at least 0 ns | 0.065 ns | 0.065 ns | slow and fast Liberty, 5% derate | routed | met |
| dnl of the array alone (cell_array.toml) | at most 0.5 LSB | 0.020 to 0.033 LSB | 0.47 LSB | 2 samples a corner | extracted | met |

The rows of the project's own are given in the following table, from the same run.

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| comparator_decision | no wrong decision | 0 of 4 wrong | every corner | schematic comparator | met |
| trim_range | at most 0.25 LSB | 0.033 LSB typical, 0.067 LSB slow, 0.069 LSB fast, codes 4, 16 and 29 | every corner, no mismatch | extracted | met |
| trim_range_decisions | no decision against the sign of the currents | 0 at typical and slow, 1 at fast (0.137 mV from its tie, inside the comparator's threshold) | every corner, no mismatch | extracted | missed at fast, listed |
| power_toggles | 6.94 to 7.68 drivers, 7.31 within 5% | 7.53 drivers | typical, the 30 cycles of the power figure | dac_function pattern | met |
| model_codes | no code of the model's own search differing from the transistor trim | 0 in both samples | 2 samples at typical | model and extracted | met |
| inl_trim_aim | at most 0.15 LSB | the figures of the inl row, 3 of 12 runs within 0.15 LSB | 4 samples a corner | extracted | missed, listed |
| settling_crossed (crossed_settling.toml) | at most 0.8 ns | 0.718 ns at ss with bcs passives, 0.523 ns at ff with wcs passives | two crossings of the passives | extracted | met |

The model's SFDR near 100 MHz is held near 65.5 dBc by the rounding of the full-scale test tone to 8-bit codes (65.6 dBc with ideal cells), so at typical and fast the circuit's own errors lie below that spur. model_check compares the INL of the model's own parameter set at the codes of its own search with the transistor INL of the same sample, code by code, and the two sessions' trim-mode levels agree within 0.003 LSB, which shows that both draw the same mismatch.

INL after trim is above INL before trim in most samples. The sense pair now matches within 0.09% at three sigma and the preamp's systematic kick is within 40 uV, so in five of eight samples the search leaves every cell at its untrimmed code (datasheet section 10, on commit 6c243c2). The inl row is the worst of the codes the tester takes and of the codes it takes with the comparator's threshold moved by plus and minus 1.49 mV, the three-sigma spread that cal_offset measures through the sense pair at fast, which is well above the budget of 0.3 mV. The trim step (0.125 LSB) is six times the spread of the cells, so the model's study (datasheet section 10) shows the trim cutting INL three to four times only for cells of 1% sigma or more.

The recorded runs outside CI are in `runs/`. `make search` searched all 15 unary cells through the sequencer in d_cosim at typical without mismatch: every cell ended at code 16, within 0.0006 LSB of the reference, with the tester method on the same code in 15 of 15 cells (42.9 CPU minutes, `runs/search/typical.md`, commit a849a2c). `make top` runs the macro of `circuit/zantrel.sp` with the standard-cell sequencer at typical and slow. Its one earlier run (`runs/top/typical.md`, 62 CPU minutes, commit 8c1699c) failed because ngspice 45 read the dvdd at the end of the sequencer's 189-word instance line as the parameter of that name, which left the sequencer's cells unpowered. The sequencer now takes its supplies first, and a copy of the deck stopped at 40 ns at typical shows it leaving idle at the first cal_clk edge after cal_start. With the sequencer powered, its 11,100 MOS instances take about 0.22 s a Newton iteration, so a whole run needs about 6 CPU hours a corner and has not completed (`doc/failures.md` 7.2, `signoff/pending`).

The latch drivers are sized to the gates they drive, because every code change charges one node of each of their stages. The output stage of a unary driver finishes its rising switch gate before the falling gate crosses, from a 60 um head whose gate is static, so the full-scale step at ss with bcs passives overshoots by 0.46 LSB and settles in 0.718 ns. The four binary cells have drivers of their own (`circuit/latch_driver_binary.sp`), with the unary driver's master and slave and its later stages at 0.4 of its width. At typical a toggling unary driver adds about 0.31 mW at 1 GS/s and a binary one about 0.20 mW (`doc/switching.md`, `doc/failures.md` 2.25 and 2.26, datasheet section 7). The block budgets are in `doc/budgets.md`, and each block's shortest bench was also run at the crossings of the specified ranges (`doc/crossed.md`). The CPU time of every run is in `doc/runtime.md`.

The differential output of the whole circuit at the typical corner is shown below against the ideal code levels. The plot is generated by `scripts/plot_output.py` from the typical run of dac_function in the sign-off of commit 5a64602, on the extracted array.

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
