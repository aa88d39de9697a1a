# Zantrel datasheet

8-bit 1 GS/s segmented current-steering DAC hard macro on IHP SG13G2

## 1 Description

Zantrel is an 8-bit, 1 GS/s current-steering DAC for the transmit equalizer of a short-reach optical link. The four MSBs drive 15 unary cells of 16 LSB through a thermometer decoder, and the four LSBs drive binary cells of 1, 2, 4 and 8 LSB. The LSB is 10 uA, and the full scale of 2.55 mA is steered between two 50 ohm rppd loads to VDDA on the macro, which gives 1 mV of differential output per LSB at the nominal load.

Each unary cell has a 5-bit trim DAC of 1.25 uA steps. In production an on-chip amplitude calibration compares every unary cell with the binary segment plus one LSB through a matched 2 kohm sense pair, an auto-zeroed preamp and a StrongARM comparator, and finds its code by binary search. The codes are shifted out on scan_out, programmed into fuses, and enter the product as static levels on the trim pins.

The analog blocks are sg13_lv MOS devices, rppd resistors and cap_cmim capacitors of the kit, in hand-written SPICE. The decoder is synthesised to sg13g2_stdcell on the digital supply, and the trim sequencer is synthesisable SystemVerilog. The current-cell array is drawn in common centroid with a ring of dummies (section 8), and every whole-circuit figure in this datasheet comes from its extraction.

The block diagram is shown below.

```
            DVDD                                   VDDA
  d[7:0] --> predecode --> register --> thermometer --> retiming --+--> 20 latch drivers --> cell_array --> outp, outn
  clk ----+-----------------------------------------------------  |     (master-slave,       15 unary (14 LSB    50 ohm rppd
          |                                                       |      park, vl..VDDA)      + 5-bit trim)      to VDDA
          +--> clock_buffer (VDDA) -------------------------------+                           4 binary, spare
                                                                                                  |   |
  iref --> bias (wide-swing cascode) --> vbn, vbc      driver_rail --> vl              sense_a  sense_b (2 kohm rppd pair)
                                                                                           |   |
  cal_clk, cal_start, cal_one, cal_cell --> sequencer (DVDD) <-- comparator <-- preamp (auto-zero, cap_cmim storage)
                                              |  park, trim[74:0], scan_out, cal_busy
```

## 2 Pins

The pins of the macro are listed in the following table. Every input of the DVDD domain reaches the analog blocks only at NMOS gates, so any pairing of the two supplies within their recommended ranges is read correctly.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | analog | analog supply and ground |
| dvdd, dvss | supply | digital | digital supply and ground, independent of VDDA |
| iref | input | analog | 10 uA reference current into the bias diode |
| clk | input | DVDD | sample clock, 1 GHz |
| d[7:0] | input | DVDD | offset-binary code, registered on the rising edge of clk |
| outp, outn | output | analog | current outputs into the on-macro 50 ohm loads. A code step moves v(outn) - v(outp) by 1 mV at the nominal load. |
| trim[74:0] | input | DVDD | static trim codes from the fuses, five bits a unary cell, cell k in bits 5k+4 to 5k, LSB first |
| rst_n | input | DVDD | asynchronous reset of the logic, active low |
| cal_clk | input | DVDD | sequencer clock, 125 MHz |
| cal_start | input | DVDD | a rising edge starts a trim search |
| cal_one, cal_cell[3:0] | input | DVDD | with cal_one high the search trims cell cal_cell alone |
| cal_busy | output | DVDD | high while a search or its scan is under way |
| scan_out | output | DVDD | serial trim codes after a search |

The netlist circuit/zantrel.sp has exactly these ports. It joins zantrel_core with the sequencer's standard-cell netlist from the same synthesis as the OpenROAD flow. The sign-off benches simulate zantrel_core, whose ports also carry the sequencer's outputs and the comparator's output, because there the sequencer runs as RTL through d_cosim.

## 3 Absolute maximum ratings and recommended operating conditions

### 3.1 Absolute maximum ratings

The kit states no absolute maximum ratings for its sg13_lv devices. Its process specification heads the parameter tables of the sg13_lv NMOS and PMOS with a gate-source voltage of at most 1.65 V at 125 C, and the ratings in the following table are taken from it. The macro has not been simulated outside its recommended conditions.

| Quantity | Rating | Source |
|---|---|---|
| VDDA to vssa, DVDD to dvss | at most 1.65 V | SG13G2 Process Specification Rev. 1.2, sections 2.1 (NMOS) and 2.2 (PMOS) |
| Device temperature | at most 125 C | the same sections |

The same sections give a drain-source breakdown of at least 2.0 V for the NMOS and at least 2.2 V in magnitude for the PMOS (W/L 10/0.13 um), above the 1.65 V rating. The kit's PSP models of the sg13_lv devices are fitted up to 1.5 V drain-source (SG13G2_dev Spice model file, MOS corners, section Low Voltage (lv) MOS Transistors). Section 1 of the process specification gives 1.2 V as the supply of the thin gate oxide.

### 3.2 Recommended operating conditions

The recommended operating conditions are listed in the following table. The figures of sections 4, 5 and 7 were simulated within them.

| Quantity | Minimum | Typical | Maximum | Unit | Notes |
|---|---|---|---|---|---|
| VDDA | 1.08 | 1.20 | 1.32 | V | |
| DVDD | 1.08 | 1.20 | 1.32 | V | independent of VDDA |
| Temperature | -40 | 27 | 105 | C | |
| iref | | 10 | | uA | into the pin, from a source of 100 Mohm and 1 pF in the testbenches |
| iref pin voltage | 0.55 | 0.64 | 0.72 | V | the pin carries vbc, section 3.3 |
| clk frequency | | 1 | | GHz | 50% duty cycle, driven in the testbenches by 50 ps edges through 100 ohm and an sg13g2_buf_8 |
| cal_clk frequency | | 125 | | MHz | the data clock stopped |
| Pad capacitance on outp and outn | | 0.5 | | pF | outside the macro, present in every testbench |
| DVDD-domain input levels | dvss | | DVDD | | |
| Trim conditions | | 27 C, 1.20 V | | | VDDA and DVDD, section 6 |

The electrical characteristics are given at three corners of process, supply and temperature, listed in the following table. DVDD equals VDDA at each corner, except where a row gives it.

| Corner | MOS process | VDDA, DVDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| typical | tt | 1.20 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 105 C | bcs |

### 3.3 Reference current pin

iref enters at the top of the bias block's level-shift resistor, so the pin sits at the cascode gate level vbc. The reference source must keep its current with the pin at up to 0.72 V, which leaves it 0.36 V of compliance at VDDA 1.08 V if it sinks from VDDA. The pin's level and its incremental resistance are listed in the following table, from `signoff sim benches/blocks/blocks.toml bias_pin --corner C --samples 0` at the locked corners and `signoff sim benches/blocks/crossed.toml bias_pin` at the crossings (schematic of the bias block, 10 uA into the pin).

| Corner | iref pin (V) | VDDA less the pin (V) | dV/dI (kohm) |
|---|---|---|---|
| typical | 0.637 | 0.563 | 35.9 |
| slow | 0.718 | 0.362 | 36.9 |
| fast | 0.553 | 0.767 | 35.5 |
| ss, -40 C, VDDA 1.32 V, wcs passives | 0.718 | 0.602 | 36.9 |
| ff, 105 C, VDDA 1.08 V, bcs passives | 0.553 | 0.527 | 35.5 |
| ff, 105 C, VDDA 1.32 V, wcs passives | 0.608 | 0.712 | 41.4 |
| ss, -40 C, VDDA 1.08 V, bcs passives | 0.664 | 0.416 | 31.5 |

The reference current sets the full scale directly, so its error and its drift over supply and temperature appear as a gain error of the DAC.

## 4 Electrical characteristics

### 4.1 Design values

The values that follow from the design are listed in the following table.

| Quantity | Value |
|---|---|
| Resolution | 8 bits, offset binary |
| Update rate | 1 GS/s |
| Segmentation | 15 unary cells of 16 LSB, binary cells of 1, 2, 4 and 8 LSB |
| LSB current | 10 uA |
| Full-scale current | 2.55 mA, shared between outp and outn |
| Differential output v(outn) - v(outp) | -127.5 mV at code 0 to +127.5 mV at code 255, at 50 ohm |
| Trim DAC | 5 bits a unary cell, 1.25 uA steps, code 16 nominal |

### 4.2 Runs

Every figure in this datasheet names the run that made it, listed in the following table.

| Run | What was run | Array |
|---|---|---|
| sign-off of commit 5a64602 | `signoff run` on every configuration in `.ci/run` on a clean clone of commit 5a64602, 8 cores, with the locked limits, including the model, model_check, trim_range and logic benches and the settling at the crossed passives | merged extraction of the drawn cell_array, routed decoder, rest on schematic |
| switching_setup, commit 31e2f6e | `make switching-setup` and `make switching-setup-tied` (doc/switching.md section 3), whose unary latch driver, master and clock buffer are those of commit 5a64602 | schematic |

The sign-off prints every row as "on the schematic" because zantrel.toml is a configuration of kind models. Its benches simulate the cell array from the merged extraction that the configuration names as the array's extracted netlist, and that is what "extracted" means in the tables below.

### 4.3 Characteristics over the corners

The figures at each corner are listed in the following table. A range covers the fixed-seed mismatch samples of the row, and the margin is the limit less the worst figure over every corner. The trim codes of every row after trim come from the trim of the same process corner at 27 C and 1.20 V, held at the corner's supply and temperature.

| Row | Limit | Typical | Slow | Fast | Margin | From | Run |
|---|---|---|---|---|---|---|---|
| INL after trim, endpoint fit, 4 samples a corner | at most 0.6 LSB | 0.13 to 0.23 LSB | 0.13 to 0.22 LSB | 0.16 to 0.30 LSB | 0.30 LSB | extracted | sign-off of commit 5a64602 |
| DNL after trim, 4 samples a corner | at most 0.5 LSB | 0.15 LSB | 0.13 to 0.15 LSB | 0.14 to 0.15 LSB | 0.35 LSB | extracted | sign-off of commit 5a64602 |
| INL before trim, every cell at code 16 | reported | 0.04 to 0.10 LSB | 0.06 to 0.12 LSB | 0.04 to 0.09 LSB | | extracted | sign-off of commit 5a64602 |
| Full-scale step to within 0.5 LSB, from the switching clk edge | at most 0.8 ns | 0.543 ns | 0.751 ns | 0.425 ns | 0.049 ns | extracted | sign-off of commit 5a64602 |
| Full-scale step with the passives at the opposite corner (ss with bcs, ff with wcs) | at most 0.8 ns | | 0.718 ns | 0.523 ns | 0.082 ns | extracted | sign-off of commit 5a64602, crossed_settling.toml |
| Worst settled code error at 1 GS/s, DVDD 1.08 V and 1.32 V (typical also 1.20 V) | at most 0.5 LSB | 0.034 to 0.038 LSB | 0.066 to 0.109 LSB | 0.032 to 0.034 LSB | 0.39 LSB | extracted | sign-off of commit 5a64602 |
| On-chip search through the sequencer in d_cosim, first, middle and last unary cell against the reference, 2 samples a corner | at most 0.25 LSB | 0.020 and 0.067 LSB | 0.026 and 0.048 LSB | 0.027 and 0.088 LSB | 0.16 LSB | extracted | sign-off of commit 5a64602 |
| 50 mVpp at 10 MHz on DVDD, clock running, codes 127 and 128 alternating, cycle-averaged output | at most 0.5 LSB | 0.076 LSB | 0.048 LSB | 0.103 LSB | 0.40 LSB | extracted | sign-off of commit 5a64602 |
| 50 mVpp at 10 MHz on VDDA, clock running, code 128 held | at most 0.5 LSB | 0.0008 LSB | 0.0010 LSB | 0.0008 LSB | 0.50 LSB | extracted | sign-off of commit 5a64602 |
| Power, VDDA and DVDD, 1 GS/s, pseudo-random codes, drawn independently and uniformly each cycle | at most 12 mW at typical | 11.89 mW | 9.72 mW (DVDD 1.08 V), not bound | 14.55 mW (DVDD 1.32 V), not bound | 0.11 mW | extracted | sign-off of commit 5a64602 |
| Differential output per LSB, full-scale swing divided by 255 | reported | 1.003 mV | 1.088 mV | 0.904 mV | | extracted | sign-off of commit 5a64602 |
| SFDR after trim, 100.6 MHz full-scale sine at 1 GS/s, 2 samples | at least 52 dBc at the worst corner | 65.1 and 65.4 dBc | 65.3 and 63.7 dBc | 65.3 and 65.4 dBc | 11.7 dB | model | sign-off of commit 5a64602 |
| SFDR, stretch goal | at least 58 dBc | 65.1 and 65.4 dBc | 65.3 and 63.7 dBc | 65.3 and 65.4 dBc | 5.7 dB | model | sign-off of commit 5a64602 |
| Model INL at its own search's codes against transistor INL, same sample, code by code | at most 0.15 LSB at typical | 0.013 and 0.015 LSB | | | 0.13 LSB | model and extracted | sign-off of commit 5a64602 |
| Trim codes of the model's own search that differ from the transistor trim | none, at typical | 0 and 0 | | | | model and extracted | sign-off of commit 5a64602 |
| INL after trim, 2 samples | reported | 0.21 and 0.10 LSB | 0.11 and 0.11 LSB | 0.23 and 0.15 LSB | | model | sign-off of commit 5a64602 |
| DNL after trim, 2 samples | reported | 0.14 and 0.13 LSB | 0.15 and 0.13 LSB | 0.13 and 0.13 LSB | | model | sign-off of commit 5a64602 |
| Differential output noise at code 128, 1 MHz to 500 MHz, estimate from .noise | reported | 38.1 uV rms | 36.2 uV rms | 39.1 uV rms | | model bench .noise, extracted array | sign-off of commit 5a64602 |

The LSB of the output is 8.7% above 1 mV at slow and 9.5% below at fast, where the rppd loads are at their wcs and bcs corners. Every row in LSB is read in the LSB of its own run. The INL and DNL rows include the codes that the comparator's three-sigma threshold of either sign (1.49 mV at the sense nodes) would give, and add the superposition error of the sweep, at most 0.004 LSB. The two samples of the model rows are given in sample order.

The INL and DNL after trim of every sample are shown below. The curves are those of the codes the tester procedure found and held, and they read lower than the rows above, which also take the comparator offsets.

![INL after trim](datasheet_inl.png)

![DNL after trim](datasheet_dnl.png)

The full-scale step at each corner is shown below.

![Full-scale step](datasheet_step.png)

The model's output spectrum at each corner is shown below, for the worse sample and comparator offset sign. The spurs near 65 dBc come from rounding the full-scale test tone to 8-bit codes, which alone gives 65.6 dBc with ideal cells.

![Model output spectrum](datasheet_spectrum.png)

The four plots are generated by `make datasheet-plots` (`scripts/datasheet_plots.py`), which reads the recorded runs named in each caption.

## 5 Timing

### 5.1 Data path

A code on d[7:0] is registered by the decoder's input register on a rising edge of clk, retimed on the next one, and taken by the master-slave latch drivers on the edge after that, which switches the current cells. The timing of the data path is listed in the following table.

| Parameter | Value | From | Run |
|---|---|---|---|
| Latency, registering clk edge to switching clk edge | 2 clk cycles | design | |
| clk pin edge to the slowest falling switch gate within 20 mV of vl | 301 ps (fast, DVDD 1.32 V) to 845 ps (slow, DVDD 1.08 V) | extracted | sign-off of commit 5a64602 |
| Settling of a full-scale step from the switching clk edge | section 4.3 | extracted | sign-off of commit 5a64602 |
| d[7:0] arrival after a rising clk edge at the pin, the flow's input delay | at most 0.50 ns, at least 0.10 ns | routed decoder, slow and fast Liberty, 5% derate | logic_flow in the sign-off of commit 5a64602 |

### 5.2 Latch driver master

The latch drivers capture on a full clk period after the retiming flops launch, and their clock comes from the VDDA clock buffer while the data come from DVDD flops. The margins of the master at its d and db inputs at six pairings of the supplies are listed in the following table. Each margin is the setup or hold requirement taken against the arrival of data launched by the clk edge itself.

| Process | VDDA | DVDD | Setup margin | Hold margin | From | Run |
|---|---|---|---|---|---|---|
| ss | 1.08 V | 1.08 V | 455 ps | 148 ps | schematic | switching_setup, commit 31e2f6e |
| ss | 1.08 V | 1.32 V | 613 ps | 62 ps | schematic | switching_setup, commit 31e2f6e |
| ss | 1.32 V | 1.08 V | 532 ps | 162 ps | schematic | switching_setup, commit 31e2f6e |
| ff | 1.32 V | 1.32 V | 766 ps | 67 ps | schematic | switching_setup, commit 31e2f6e |
| ff | 1.08 V | 1.32 V | 731 ps | 59 ps | schematic | switching_setup, commit 31e2f6e |
| ff | 1.32 V | 1.08 V | 706 ps | 109 ps | schematic | switching_setup, commit 31e2f6e |

The master needs at most 213 ps of setup and 118 ps of hold at its d and db inputs over these pairings (doc/switching.md section 3).

### 5.3 Trim search and scan

The sequencer runs on cal_clk at 125 MHz with the data clock stopped. A rising edge of cal_start starts a search of every unary cell, or of cell cal_cell alone while cal_one is high. The sequencer takes a rising edge only after it has sampled cal_start low at a rising edge of cal_clk since the last reset, so a cal_start held high through a reset starts nothing and the fused codes stay on the trim pins. A cal_start seen while cal_busy is high is ignored, and a cal_cell above 14 is refused with no code changed. A cell takes 24 cal_clk cycles, its first decision eight and each of the four others four, so a search of all 15 cells takes 360 cycles (2.9 us) and the scan 75 more (0.6 us).

After the last decision cal_busy stays high while exactly 75 bits leave on scan_out, trim bit 0 first, one bit per rising edge of cal_clk. Bit i is valid from rising edge E(i) to E(i+1), where E(0) is the edge that ends the last decision, so a receiver clocked on the rising edge of cal_clk takes bit i at E(i+1). cal_busy falls at E(75). The scan format is listed in the following table.

| Scan bit | Trim bit | Meaning |
|---|---|---|
| 5k to 5k+4 | trim[5k] to trim[5k+4] | code of unary cell k, LSB first |
| 0 | trim[0] | first bit out, LSB of cell 0 |
| 74 | trim[74] | last bit out, MSB of cell 14 |

## 6 Trim procedure

The trim is run once on the tester at 27 C with VDDA and DVDD at 1.20 V, iref at 10 uA and clk stopped, in the following steps:

1. With cal_start low, pulse rst_n low. The trim codes then follow the trim pins.
2. After at least one rising edge of cal_clk with rst_n high and cal_start low, raise cal_start with cal_one low. The sequencer parks each unary cell in turn with the four binary cells. A parked cell holds both switch gates at vl and its cal switch on, so the cell's current reaches sense_a and that of the reference reaches sense_b. Each of the five decisions is an auto-zero phase of the preamp and one comparison, MSB first, and a 0.625 uA half-step source on the reference side makes the search end on the nearest code.
3. Clock in the 75 bits of scan_out as in section 5.3 until cal_busy falls.
4. Program the fuses with the 75 bits, and drive trim[74:0] from them.
5. Pulse rst_n low, after which the cells take their codes from the trim pins.

From the first search until a reset the cells use the searched codes, whatever the trim pins hold. The codes found at 27 C and 1.20 V are held over the whole supply and temperature range, and every figure after trim in section 4 is read that way.

The search was run on transistors at every corner by trim_cosim, with the sequencer's RTL in d_cosim, the transistor preamp and comparator, and the extracted array. The first, middle and last unary cells end within 0.088 LSB of the reference, and in four of the six runs the on-chip search reaches the code that the tester procedure takes from the same session's currents in 3 of 3 cells, with an auto-zero residual of 0.015 to 0.054 mV (sign-off of commit 5a64602). In the second samples at typical and fast one cell ends a code away from the tester's, by a decision inside the comparator's threshold. trim_range gives cells 0 and 14 15 uA more and less than the others in a copy of the array, and the search ends them at codes 4 and 29, with cell 7 at 16, at every corner. `make search` searched all 15 cells at typical without mismatch: every cell ended at code 16 within 0.0006 LSB of the reference (runs/search/typical.md, outside CI). The tester procedure of static_linearity computes each decision from the transistor currents, the measured sense resistors and the preamp's residual offset, and repeats it with the comparator's three-sigma threshold of 1.49 mV at the sense nodes of either sign (cal_offset through the sense pair at fast, make budgets on commit 6c243c2, schematic).

## 7 Power

The power at 1 GS/s with pseudo-random codes is listed in the following table. The codes are drawn independently and uniformly from 0 to 255 every cycle, so on average 7.3 of the 19 drivers toggle a cycle, and the power rises with the number of drivers that toggle. The figures are read by dac_function over 30 cycles of such codes, drawn with a fixed seed, in which 7.53 drivers toggle a cycle on average. The totals are its power figure and the shares of each supply are read from the same records over the same window. The limit of 12 mW applies at typical only.

| Corner | DVDD | VDDA power | DVDD power | Total | From | Run |
|---|---|---|---|---|---|---|
| typical | 1.20 V | 9.77 mW | 2.12 mW | 11.89 mW | extracted | sign-off of commit 5a64602 |
| typical | 1.08 V | 9.75 mW | 1.69 mW | 11.44 mW | extracted | sign-off of commit 5a64602 |
| typical | 1.32 V | 9.78 mW | 2.58 mW | 12.36 mW | extracted | sign-off of commit 5a64602 |
| slow | 1.08 V | 8.07 mW | 1.66 mW | 9.72 mW | extracted | sign-off of commit 5a64602 |
| slow | 1.32 V | 8.12 mW | 2.50 mW | 10.61 mW | extracted | sign-off of commit 5a64602 |
| fast | 1.08 V | 11.75 mW | 1.79 mW | 13.54 mW | extracted | sign-off of commit 5a64602 |
| fast | 1.32 V | 11.77 mW | 2.77 mW | 14.55 mW | extracted | sign-off of commit 5a64602 |

At typical the macro takes about 7.8 mW from VDDA and 1.7 mW from DVDD with no code changing. A unary driver that toggles every cycle adds about 0.26 mW from VDDA and 0.06 mW from DVDD at 1 GS/s, and a binary driver about 0.15 mW and 0.06 mW. These figures come from a fit of the energy of each cycle against the drivers that toggle in it, over the cycles of the typical run above. With no code changing, most of the VDDA power is the full-scale current of 2.55 mA, which flows at every code, the driver rail of about 2.2 mA and the analog clock, and most of the DVDD power is the decoder's clock tree of sg13g2_buf_8 and its flops. The power during a trim search has not been simulated.

## 8 Layout

The current-cell array (cell_array) is drawn by a gdstk script and measures 387.6 um by 363.8 um. Its unit sources sit in 20 by 18 sites of 13.2 um by 13.44 um with a ring of dummies, the pairs of each cell mirrored through the array centre, and the cascodes, switches and trim logic of each cell stand in slices above the array. The bias, output, sense and switch-gate nets are shielded by vssa tracks. With a gradient of 1% per mm across the array the placement leaves at most 0.0004 LSB of systematic INL (`make layout`).

In the sign-off of commit 5a64602 the array passed signoff/cell_array.toml, as it did in those of commits daa3802 and dbf3e63. It has no violation of the kit's KLayout DRC deck, whose antenna and density rules were not run on it. Its 689 devices and 142 ports match the schematic in Netgen, and Magic extracts 20.3 pF of wiring capacitance. On its own extraction the array reaches a DNL of 0.020 to 0.033 LSB (2 samples a corner, trimmed at 27 C and 1.20 V, sign-off of commit daa3802). The whole-circuit benches simulate Magic's extraction with every wire capacitance, with the parallel fingers of each schematic device merged into one instance. The floorplan of the unit sites is shown below.

![cell_array floorplan](cell_array_floorplan.png)

The following parts are not drawn and are simulated from their schematics: the bias, the driver rail, the clock buffer, the 20 latch drivers, the output loads, the sense pair, the preamp and the comparator. The decoder and the sequencer are synthesised to sg13g2_stdcell and each is placed and routed on its own by the OpenROAD flow (doc/logic.md), but neither is part of a macro layout. The transistor benches simulate the routed decoder's netlist with its clock tree and the wire capacitance of every net (flow/decoder/routed.sp). The macro has no top-level layout, pin placement or power grid yet.

## 9 Behavioural model

The Python model takes its parameters from block simulations of one corner and mismatch sample, made by the model bench in the same run. One ngspice session of the analog core with the tester's pins reads every cell's current and trim bit weights at 27 C and 1.20 V in trim mode, the same at the corner in data mode, and the switch currents of every cell over a clocked full-scale step. A second deck of the array with its bias, rail, loads and sense pair gives the output admittance of a cell from .ac (about 2.8 Mohm and 2.5 fF a unary cell at typical) and the output noise from .noise.

From these the model reproduces the trim search with the comparator offset of either sign, the static transfer with the code-dependent output conductance of the steered cells, and the output waveform over a periodic code sequence from each cell's own switching shape. INL and DNL come from the static transfer and SFDR from a coherent FFT of 1024 samples holding 103 cycles of a full-scale sine.

The model does not cover the following:

- Noise in a clocked circuit. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate. It is the .noise density of the array at code 128 with its switch gates held, added as a seeded white current.
- Supply ripple and clock jitter. The ripple rows are judged on transistors only.
- Switching shapes of partial codes. Every cell's turn-on and turn-off come from the full-scale step, where all drivers switch together.

The model runs at every corner with two mismatch samples in the sign-off. At typical `model_check` runs the tester procedure and then the model bench on the same sample, and compares the INL of the model's own parameter set at the codes of its own search with the transistor INL code by code (section 4.3). The model bench builds its deck with the tester's deck writer from the same netlist, so both draw the same mismatch, and the two sessions' trim-mode levels agree within about 0.003 LSB. The model's search takes the comparator threshold that the tester measured in the same sample.

## 10 What the trim corrects

The search of section 6 sets each unary cell to the trim code whose current lies nearest the reference, the binary segment and the spare (16 LSB), in steps of bit 0 (1.25 uA, 0.125 LSB). A cell that differs from the reference by more than half a step is corrected, and a cell within half a step keeps code 16. The binary segment and the spare are not trimmed.

The following table gives the INL and DNL of the model before and after the search, over 50 seeded arrays a case. Each unit source of one LSB spreads by four times the cell sigma, so a unary cell and the reference group spread by the cell sigma. In the gradient case the unary cells stand in a row in code order, 2% apart from the first to the last, with the reference at the middle of the row. The drawn array places the units of each cell about the array centre, so this case shows a gradient that the layout did not cancel. The last two cases add a sense pair mismatch and a comparator threshold common to all decisions, at the three-sigma bounds of the first phase (0.31% and 0.77 mV) and of the present budget (0.1% and 0.3 mV), and take the worse sign for each array. The trim bits are exact and the output has no conductance. The figures are from the model (`python3 scripts/trim_study.py` on commit f7e13a3).

| Case | INL before, median | INL after, median | INL before, worst | INL after, worst | DNL before, worst | DNL after, worst | Arrays made worse by over 0.01 LSB |
|---|---|---|---|---|---|---|---|
| cells 0.15% | 0.078 | 0.078 | 0.186 | 0.186 | 0.102 | 0.067 | 9 of 50 |
| cells 1% | 0.523 | 0.183 | 1.242 | 0.341 | 0.680 | 0.383 | 0 of 50 |
| cells 3% | 1.570 | 0.391 | 3.736 | 0.690 | 2.037 | 1.126 | 0 of 50 |
| cells 0.15%, gradient 2% | 0.677 | 0.104 | 0.826 | 0.185 | 0.249 | 0.068 | 0 of 50 |
| cells 0.15%, 0.31% and 0.77 mV | 0.078 | 0.102 | 0.186 | 0.186 | 0.102 | 0.080 | 18 of 50 |
| cells 0.15%, 0.1% and 0.3 mV | 0.078 | 0.081 | 0.186 | 0.190 | 0.102 | 0.071 | 12 of 50 |

The INL of each array before trim (grey) and after (blue) is shown below.

![INL before and after the trim search, model](trim_study.png)

With cells of 1% and 3% sigma the search cuts INL three to four times, and what remains comes mostly from the binary segment, whose 1 LSB cell spreads by four times the cell sigma. A gradient of 2% is removed to about one step. With cells as closely matched as the drawn array (0.07% to 0.17% sigma in the block budgets) the search leaves INL about as it was, and in 9 of 50 arrays it makes INL worse by more than 0.01 LSB. That happens when the reference group differs from the mean of the cells by nearly half a step, so that several cells round to the next code together and the unary and binary segments end up to a step apart. A common error of the sense pair or the comparator moves the rounding edge of every cell by the same amount, and at the first-phase bounds it doubles the number of arrays made worse (18 of 50).

On transistors the search was checked by static_linearity on the extracted array at 27 C and 1.20 V, with the sense pair and the preamp of the present budget (`signoff sim signoff/zantrel.toml static_linearity --corner typical` and `--corner slow,fast --samples 2`, commits f7e13a3 and 6c243c2, which hold the same circuits, extracted). The table gives INL before trim, INL after trim at the codes of the search with the preamp's own residual, and the figure of the bench, which is the worst of those codes and of the codes with a comparator threshold of plus and minus 0.77 mV added. The sense pair mismatch and the preamp residual are read in the same run, and the rounding point is the edge of the search above the reference (half a step, about 0.062 LSB, when both are zero).

| Corner | Sample | INL before trim | INL after trim | INL after trim, bench figure | Sense pair | Preamp residual | Rounding point |
|---|---|---|---|---|---|---|---|
| typical | 1 | 0.042 LSB | 0.042 LSB | 0.160 LSB | +0.032% | -0.009 mV | 0.055 LSB |
| typical | 2 | 0.058 LSB | 0.138 LSB | 0.138 LSB | +0.048% | -0.052 mV | 0.049 LSB |
| typical | 3 | 0.081 LSB | 0.081 LSB | 0.213 LSB | +0.016% | -0.034 mV | 0.056 LSB |
| typical | 4 | 0.104 LSB | 0.104 LSB | 0.167 LSB | -0.013% | -0.023 mV | 0.062 LSB |
| slow | 1 | 0.058 LSB | 0.058 LSB | 0.165 LSB | +0.033% | -0.019 mV | 0.052 LSB |
| slow | 2 | 0.074 LSB | 0.130 LSB | 0.141 LSB | +0.050% | -0.065 mV | 0.045 LSB |
| fast | 1 | 0.037 LSB | 0.037 LSB | 0.151 LSB | +0.028% | -0.000 mV | 0.059 LSB |
| fast | 2 | 0.042 LSB | 0.156 LSB | 0.179 LSB | +0.044% | -0.033 mV | 0.054 LSB |

With both common terms now within a few hundredths of an LSB, the search leaves every cell at code 16 in five of the eight samples, and INL after trim equals INL before. In typical sample 2, slow sample 2 and fast sample 2 the reference group lies about 0.045 LSB above the mean of the cells, so the two or three cells furthest below it lie more than half a step away and move one code, which is their nearest code. INL then rises to 0.138, 0.130 and 0.156 LSB. That is the spread of the reference group itself (the binary segment and the spare), which a search against that group cannot remove. The bench figure is larger because its comparator variants carry a threshold of plus and minus 0.77 mV, and the sign-off now carries plus and minus 1.49 mV, the three-sigma threshold that cal_offset measures through the sense pair at fast (doc/budgets.md), which is above the budget of 0.3 mV and listed in signoff/pending.

## 11 Open items

Every row of the specification is met. The items still open are listed in signoff/pending, which CI prints. They are the following:

- INL after trim stays above the aim of 0.15 LSB in some samples (section 10), and the preamp and comparator threshold at the sense nodes reaches 1.49 mV at three sigma at fast against the budget of 0.3 mV. At fast one decision of trim_range, 0.137 mV from its tie, goes against the sign of the currents it compared.
- Settling at the locked slow corner keeps 49 ps of margin, short of the aim of 30%.
- The whole macro with the standard-cell sequencer (`make top`) needs about 6 CPU hours a corner and has not completed a run. A shortened run at typical showed the sequencer leaving idle and starting its search. The sign-off benches run the sequencer as RTL through d_cosim.
- At the crossings of the specified ranges the unit sources keep 23 mV above Vdsat at ff, 105 C and VDDA 1.08 V, against the plan's 50 mV, and one latch driver takes up to 401 ps from the clk pin to the switch crossing at ss with bcs passives, against the plan's 300 ps. The whole circuit settles within 0.8 ns at both crossings of the passives (signoff/crossed_settling.toml).
- Several runs exceed their CPU budget of doc/runtime.md section 3.
