# Zantrel

Zantrel is an 8-bit, 1 GS/s segmented current-steering DAC hard macro on IHP SG13G2, for the transmit equalizer of a short-reach optical link. The four MSBs drive 15 unary cells of 16 LSB through a thermometer decoder, and the four LSBs drive binary cells of 1, 2, 4 and 8 LSB. The LSB is 10 uA, so the full scale of 2.55 mA into two on-macro 50 ohm rppd loads gives 1 mV differential per LSB. Every unary cell has a 5-bit trim DAC of 1.25 uA steps, set in production by an on-chip amplitude calibration against the binary segment plus one LSB, and read out on a scan pin for fuse programming.

The whole DAC is hand-written SPICE at transistor level on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The decoder and the trim sequencer are synthesisable SystemVerilog. The decoder is synthesised to sg13g2_stdcell and simulated at transistor level, and the sequencer runs in ngspice through d_cosim with Icarus. The current-cell array is drawn by a gdstk script in common centroid with a ring of dummies (`layout/README.md`), and the whole-circuit benches simulate its extraction.

## 1 Block diagram

```
            DVDD                                   VDDA
  d[7:0] --> input register --> 4-to-15 thermometer --> retiming --+--> 20 latch drivers --> cell_array --> outp, outn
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

Every row of the specification is listed with its figure and the run that made it. "Schematic" means the transistor schematic with junction areas and estimated wire loads of the array. The current-cell array is now drawn, and the benches simulate its merged extraction (layout/README.md, section 5) in place of the schematic array and its estimates. The figures in the table below were taken before that change. The rows not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

The figures below come from two whole sign-off runs on 8 cores, `signoff run signoff/zantrel.toml` on commit 62335ff and again by `.ci/run` on a clean clone of commit 3c33940 with the locked files beside it, which changed only the pending list and documents, gave the same figures and ended in SIGNOFF OPEN. Every figure is from the transistor schematic. Each row's corners and mismatch samples are those of the locked limits.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical | at most 0.5 LSB | 0.345 LSB | typical | met |
| function | at most 0.5 LSB | 0.33 to 0.45 LSB at typical and fast, 1.03 LSB (DVDD 1.08 V) and 2.43 LSB (DVDD 1.32 V) at slow | every corner, DVDD 1.08 V and 1.32 V | missed at slow |
| power | at most 12 mW | 6.83 mW | typical | met |
| inl | at most 0.6 LSB | 0.14 to 0.18 LSB at slow, 0.13 to 0.21 LSB at typical, 0.14 to 0.17 LSB at fast | 4 samples a corner | met |
| dnl | at most 0.5 LSB | 0.15 to 0.19 LSB at slow, 0.15 to 0.18 LSB at typical, 0.17 to 0.18 LSB at fast | 4 samples a corner | met |
| inl_untrimmed | reported | 0.10 to 0.16 LSB at slow, 0.09 to 0.14 LSB at typical, 0.09 to 0.12 LSB at fast | 4 samples a corner | reported |
| settling | at most 0.8 ns | 2.88 ns typical, 2.90 ns fast, not settled within the record at slow | every corner | missed |
| trim_search | at most 0.25 LSB | 0.009 to 0.027 LSB | 2 samples a corner | met |
| ripple_digital | at most 0.5 LSB | 0.0026 to 0.0045 LSB | every corner | met |
| ripple_analog | at most 0.5 LSB | 0.0010 to 0.0013 LSB | every corner | met |
| sfdr, sfdr_stretch, model_agreement | 52 dBc, 58 dBc, 0.15 LSB | no model yet | | open |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold | | no logic flow yet | | open |

The inl, dnl and inl_untrimmed rows come from later runs of that bench alone, `signoff sim signoff/zantrel.toml static_linearity --corner NAME --samples 4` at each corner on commit 0fc644d (slow sample 2 on commit 42787b3, whose static_linearity differs only in how the fresh-run deck is written). The inl and dnl figures are the worst of the three code sets of the comparator offset (the preamp codes, and the codes with 2.1 mV of comparator offset of either sign) plus the superposition error of the transfer curve, which is at most 0.01 LSB. With the preamp codes alone INL is 0.09 to 0.14 LSB. Each run takes 4.1 to 5.6 CPU minutes (`doc/runtime.md`). Trim moves few codes on the schematic, and can leave INL worse than untrimmed, because a cell's spread (about 0.03 LSB) is well below a trim step (doc/failures.md 4.9).

The runs also printed figures that the design review asked for. The current of the parked cells reaching the outputs during a comparison is below 1e-7 LSB (static_linearity and trim_cosim, against 0.01 LSB). In trim_cosim the preamp's input common mode spans 0.73 V at slow to 1.04 V at fast, inside its 0.69 V to 1.07 V range, and in static_linearity it spans 0.83 V to 0.92 V over every computed comparison. The preamp and ideal-sign trim codes differ in at most two cells of a run. After the change from 27 C to the corner's temperature in one session, vbn and the current of cell 0 agree with a fresh run at the corner within 0.04%. In trim_cosim (run alone on commit 0fc644d at every corner) the on-chip search of cells 0, 7 and 14 reaches the codes of the tester method in every run, from the currents of its own session (`codes_matching_tester`), and the trim_search residue is 0.009 to 0.027 LSB. Under DVDD ripple the switching instants of cell 7 and of the 8-LSB cell move by at most 0.62 ps over a ripple period, against the 30 ps budget. The CPU time of every run is in `doc/runtime.md`.

The differential output of the whole circuit at the typical corner is shown below against the ideal code levels. The plot is generated by `scripts/plot_output.py` from the typical run of dac_function in the sign-off of commit 62335ff.

![dac_function at typical](doc/dac_function_typical.png)

## 3 Ports

The macro's ports are listed in the following table. DVDD-domain inputs reach the analog blocks only at NMOS gates, so any pairing of the two supplies from 1.08 V to 1.32 V is read correctly.

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | analog | 1.08 V to 1.32 V |
| dvdd, dvss | supply | digital | 1.08 V to 1.32 V, independent of VDDA |
| iref | input | analog | 10 uA from the bench, sunk by the bias diode |
| clk | input | DVDD | 1 GHz sample clock |
| d[7:0] | input | DVDD | offset-binary code, registered on the rising edge of clk |
| outp, outn | output | analog | into the on-macro 50 ohm loads; one code step moves v(outn) - v(outp) by 1 mV |
| trim[74:0] | input | DVDD | static trim codes, five bits a unary cell, cell 0 in bits 4:0, LSB first |
| rst_n | input | DVDD | asynchronous reset of the logic |
| cal_clk | input | DVDD | sequencer clock, 125 MHz |
| cal_start, cal_one, cal_cell[3:0] | input | DVDD | start a search of all cells, or of cell cal_cell alone |
| cal_busy, scan_out | output | DVDD | search or scan under way, serial codes |

A code is registered on a rising edge of clk, retimed on the next one, and switched by the latch drivers on the edge after that, so the outputs change two cycles after the input register.

### 3.1 Trim search and scan

With the data clock stopped, a rising edge of cal_start starts a search of every unary cell, or of cell cal_cell alone while cal_one is high. A cal_start seen while cal_busy is high is ignored, and a cal_cell above 14 is refused with no code changed. Each cell is parked with the four binary cells, and each of its five decisions is an auto-zero phase of the preamp followed by one comparison, MSB first. A half-step source of 0.625 uA on the reference side makes the search end on the nearest code.

After the last decision cal_busy stays high while exactly 75 bits leave on scan_out, trim bit 0 first (cell 0 LSB first, cell k in bits 5k+4 to 5k), one bit per rising edge of cal_clk. Bit i is valid from rising edge E(i) to E(i+1), where E(0) is the edge that ends the last decision, so a receiver clocked on the rising edge takes bit i at E(i+1). cal_busy falls at E(75). The trim outputs follow the trim pins until the first search, and carry the searched codes from then until reset.

## 4 Using it

The tools must be on the PATH: ngspice 45 with its shared library, Yosys, Icarus Verilog, Magic, Netgen, KLayout, Python 3 and the `signoff` command. `signoff` is a required tool. It runs the benches at the locked corners and judges every row, and only its last line SIGNOFF PASS is signed off.

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `make all` | decoder netlist, sequencer, the array's GDS, its extraction and the merged netlist that the benches simulate |
| `make test` | the pytest suite and the sequencer's Icarus testbench |
| `make demo` | dac_function at typical, with a plot of the output in `build/dac_function_typical.png` |
| `make layout` | the array's GDS in `build/layout/`, the floorplan plot and the systematic error of the placement |
| `make budgets` | block benches with fixed-seed samples at the three corners, written to `doc/budgets.md` |
| `make crossed` | each block's shortest bench at the crossed corners, written to `doc/crossed.md` |
| `make switching-setup`, `make switching-output` | master setup and hold with the supplies apart, and the effect of vl on the output (`doc/switching.md`) |
| `make cells-check` | block benches of the current cells at the three corners |
| `make tables` | the gm/ID, fT and delay tables |

CI runs `.ci/run`, which installs what it uses, runs `make all` and `make test`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`: `zantrel.toml` (every row of the specification, kind models) and `cell_array.toml` (the drawn array, kind analog).

## 5 Layout of the repository

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the levels zantrel_analog and zantrel_core |
| layout/ | the gdstk script of the array and the merge of its extraction |
| rtl/ | decoder and sequencer in SystemVerilog |
| synth/, scripts/ | decoder synthesis and its netlist writer, sizing tables, plots, the generators of the block pages |
| benches/ | the sign-off benches and their post scripts, block benches and their configurations in benches/blocks/, the d_cosim glue in benches/cosim/ |
| tables/ | gm/ID, gm/gds, fT, Vdsat and delay tables at the three corners, generated by `make tables` |
| zantrel/ | measurement code and the ngspice session used by the tester procedure |
| tb/, tests/ | the sequencer's Icarus testbench, the pytest suite and the planted faults (tests/faults/) |
| doc/ | design review, design failures, switching path, block budgets, crossed corners, run times |
| signoff/ | the sign-off configurations, the locked limits and the pending list |

## 6 Package notes

Python packages come from PyPI (numpy, pytest, matplotlib and gdstk, in `requirements.txt`). Every tool is used where the machine has it, and nothing is copied from the kit into the repository.
