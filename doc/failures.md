# Zantrel design failures

Each entry is a circuit, bench or flow that did not work on the way, with its cause and the fix now in the design. Figures are from the block benches named in each entry.

## 1 Current cells

### 1.1 Bias diode left without its reference
The first bias drew iref through nothing and vbn sat at 3 mV. The level-shift resistor now runs from iref to vbn, and vbc is taken from iref through a short rppd that carries no DC.

### 1.2 Current per micron depends on finger width
In the PSP model a single 20 um finger gave 25.2 uA where two 10 um fingers gave 20.5 uA, and single fingers of 1.25 um and 2.5 um gave 17% and 10% less than their share, so the trim bits came out 26% heavy. Every current source is now built from 1.25 um fingers at L 4 um (unit ng=8, trim bit k ng=2^k), cascodes from 3 um fingers and switches from 1 um fingers. The bits then scale to within 0.1%.

### 1.3 Trim unit mismatch set the unit area
With the unit at W 5 um and L 2 um the trim unit (one eighth of the unit) had a sigma of 3.9% against 2.4%. The trim unit keeps the unit's L and current density, so that the two track over temperature, and the unit grew to 40 um2 (L 4 um, 8 fingers of 1.25 um).

### 1.4 Trim pass switches leaked from vbn
Pass switches lengthened to L 0.5 um leaked 6 nA each at fast (Vt 0.15 V against 0.35 V at L 0.13 um, from the reverse short-channel effect), and sixty of them took 4% of iref. At L 0.13 um the total drawn from vbn at fast is about 65 nA (0.6%, common to every cell).

### 1.5 Minimum-length switches starved the common-source node
With W 16 um and L 0.13 um the common-source node was 0.40 V at slow and the cascode had 30 mV over Vdsat. At L 0.2 um the lower threshold gives 0.44 V with the same gate area.

### 1.6 Cascode in triode at code 31
With 2 um of cascode per LSB the tail moved 16 mV between trim codes 0 and 31, and the units lost 0.5% of their current. The cascode went to 3 um per LSB and the bias resistor was retuned, so that at slow the unit has 98 mV and the cascode 73 mV (data path) and 61 mV (cal path, sense_a at 0.70 V) over Vdsat.

### 1.7 Half step read 11% high without a cascode
Its drain sat 0.5 V above the unit tails. A small cascode on vbc brought it to 0.628 uA at typical.

### 1.8 Node named after a parameter lost its connections
In a cell bench a node named dvdd, also a corner parameter, reached the trim pins of unary cells 0 to 6 and not those of cells 7 to 14, which read 119 uA instead of 160 uA with no error or warning. Bench nodes never share a name with a parameter.

### 1.9 Trim range taken from a nominal cell
The cell bench took the range from a cell with nominal units at codes 0 and 31, where the cascode carries 140 and 179 uA and the tail moves 12 mV, and read 12.4 to 12.8% low. A cell at either edge of the range carries the reference current once trimmed, so its tail sits where the reference tails sit. The bench now scales the main source until code 31, or code 0, meets the 16-LSB reference, which gives 13.39% low and 14.29% high with no circuit change.

### 1.10 Trim unit sigma at its limit at slow
Four fixed seeds gave 2.40, 1.91, 2.77 and 2.24% from 30 trim units each, against 2.4%. Every source finger went from 1.25 um x 4 um to 1.75 um x 5.6 um (the same W/L at twice the area), which gives 1.58 to 1.89% at slow from 60 trim units.

### 1.11 Gate-switched trim sources leak when off at fast
At ff and 105 C vbn is 0.30 V, and an off finger with its gate at vssa still carries 0.7% of its on current (0.27 uA at code 0). The high side of the trim range falls from 14.29% to 14.1% at the fast corner only. Trim codes are found at 27 C, where the leak is 6 nA, so this is left as it is.

### 1.12 Bias replica cascode cannot saturate at typical and fast
Its Vds is vbn less the tail, at most the unit's Vgs less its Vdsat (0.08 V at fast), which is below any cascode Vdsat. Every cell then runs up to 1.6% high at fast, the same for every cell, so this is a gain error and not a linearity error.

### 1.13 Half step from a long finger read high
A 1.75 um x 11.2 um finger gave 0.77 uA at slow instead of 0.625 uA, because the longer device has a lower threshold here. The half step is a half-width finger (0.875 um x 5.6 um), 0.56 to 0.65 uA over the corners.

### 1.14 Trim bit without its complement
A clamp held on by leakage saves two devices a bit but takes microseconds to discharge a trim gate, against one 8 ns cal_clk cycle for settling in the search. Each bit keeps a ratioed NMOS inverter for its complement, so no PMOS gate sees a DVDD level.

## 2 Switching path

### 2.1 Clock input stage with a weak always-on load
The first input stage pulled its node low with an NMOS on clk against a 0.3/0.26 um always-on PMOS, and the falling edge of clk reached ck about 490 ps late at typical. Two 1/0.13 um loads (about 200 uA while clk is high) and keepers gated by ck fixed it.

### 2.2 Master closed after the new data arrived
With ckb three levels behind a second inverter it fell 231 ps after the clk pin at typical, while the DVDD flop launched on the same edge reached d after about 150 ps, so the master captured the new code. ck is now driven straight from the input stage and ckb from ck, so ckb falls 90 to 190 ps after the pin (fast to slow).

### 2.3 Slow falling output from an NMOS pull-down to vl
Pulling down to vl through an NMOS leaves only VDDA less vl of gate drive (0.65 V at slow). swn took over 1 ns to fall with 0.6 um and 250 ps with 3 um. Both output devices are now PMOS, driven from the slave node that the write stack pulls down. Clock to crossing fell from 301 ps to 210 ps at typical, with the crossing at 68% of the swing.

### 2.4 A diode replica alone does not hold vl
A diode-connected NMOS at fixed current moves about 90 mV between slow and fast at any density that gives 0.4 V. The replica now runs near its zero temperature coefficient point (about 0.50 V) and an rppd level shift takes 0.1 V off its gate. The rppd corners partly cancel the replica's shift.

### 2.5 Park too slow at slow
With 0.6 um park pull-downs (gate at DVDD, source at vl) the high output took more than 9 ns to reach vl at slow, and the parked cell passed 0.33 uA (0.033 LSB) to outp. With 2 um pull-downs the output reaches vl within about 3 ns and the parked cell passes 0.003 LSB.

### 2.6 Comparison read as a redirect
In the decoder bench `(level > half)` inside a `let` was taken by ngspice as an output redirect. Control-language comparisons use `gt`.

### 2.7 Driver pull-downs lifted vl under switching
With NMOS pull-downs returning to vl, 19 drivers toggling every cycle at 1 GHz put 293 uA into the rail (15.4 uA a driver) against the 80 uA of its replica, and vl sat at 0.78 V. The pull-downs were then moved to PMOS devices returning to vssa, which cannot pull much below their threshold.

### 2.8 PMOS pull-downs left a slow tail on the output
With PMOS pull-downs the gate of the switch being turned off fell fast to about 0.6 V and then drifted to 0.45 V over the next nanosecond, and to 0.1 V at an operating point. Its gate-drain capacitance fed that drift into the output, which overshot by about 6 LSB and settled with a time constant near 150 ps, so dac_function read up to 1.9 LSB of settled code error at typical. The pull-downs are NMOS devices returning to vl again, and driver_rail now carries 640 uA in its replica with 9.6 pF of decoupling, so it sinks the drivers' current with little rise.

### 2.9 Masters opened late at slow
The falling edge of clk reached ckb 426 ps late at slow, because the input node rose on two 1 um always-on loads into about 70 fF, and the masters were still writing when the slaves opened. With 2 um loads ckb rises 263 ps after the falling edge and clk to crossing at slow fell from 419 ps to 339 ps.

### 2.10 Slave cross-coupled pair fought the write stack
With 1.2 um cross-coupled PMOS against a 3 um stack the falling slave node took 95 ps to pass VDDA less Vtp at slow. With 0.6 um PMOS and a 4 um stack, clk to crossing at slow fell from 339 ps to 308 ps.

### 2.11 Master feedthrough into the held output
When the masters open on the falling clock edge and take the next code, the output of the held code moved by up to about 2.5 LSB for a few hundred picoseconds, by an amount that depended on the codes. The slave's write devices had the master nodes on their gates and a shared clocked foot below them, so a master node that rose while the slave held both coupled through the gate-drain capacitance and shared the floating foot's charge with the held node. Each slave branch now has its own clocked device next to the held node, with the data device below it, and the data devices are driven by small inverters from the master nodes. What remains is the clock feedthrough of 2.17.

### 2.12 Switch gate pull-down with no overdrive at slow
At ss, 1.08 V and -40 C the NMOS pull-down to vl at L 0.13 um has a threshold of 0.52 V plus the body effect of its source at vl (0.44 V), so VDDA less vl leaves it about 40 mV of overdrive. The gate fell to about 0.9 V through the PMOS beside it and then took about 1 ns to reach vl, and dac_function at slow read -2.4 LSB after upward steps. The pull-downs are now 6/0.26 um, where the threshold is 90 mV lower and the current at 0.56 V is four times that of L 0.13 um.

### 2.13 Slave high node raised by its keeper
With the stronger pull-downs on s and sb, the slave's rising node took about 450 ps at slow to rise through its 0.6 um keeper, and the falling switch gate waited for it. The slave is now a clocked inverter on each side, with PMOS pull-ups clocked by ckb, so both nodes are driven.

### 2.14 Master high node loaded by the slave
The clocked PMOS pull-ups put 8 um of gate on each master node, which rises only through its keeper, and m took about 800 ps at slow, later than the rising clock edge. The master nodes now drive the slave through 1.2/1.2 um inverters with a low threshold, and the master keepers and write devices were scaled up together (0.5 um against 1.6 um).

### 2.15 Low crossing point after the faster pull-downs
With PMOS pull-downs on the same slave node as the opposite pull-up, the falling gate started with the rising one, both switches of a cell were nearly off at the crossing, and the common-source node dipped by 100 mV. The unit sources' drain node followed by 22 mV and recovered with a time constant near 300 ps, which left about 1.5 LSB in the settled output at slow. The pull-downs now start from the slave node that rises one clock level later, and the PMOS to vssa is driven one inverter after that, so the crossing is raised.

### 2.16 The drivers' charge moved vl
Every falling gate returned its charge to vl. At typical vl stepped from 0.33 V to 0.375 V when the code went from 0 to 255, and in a block bench with all cells toggling every second cycle it rose 100 mV at slow. The PMOS pull-downs now return most of the charge to vssa, and the rail carries 2.3 mA in a replica four times as wide with 19 pF of decoupling.

### 2.17 Clock feedthrough into the held output
With the clocked devices next to s and sb, the falling ck and rising ckb edges kick the held slave nodes by 50 to 90 mV, and the output stage, whose gates were s and sb, passed a few millivolts of that to the on switch gates through its gate-drain capacitance. The common-source nodes followed, and the held output moved by about 0.9 LSB at slow and typical for about 200 ps after each clock edge, so step_response at typical settled in 2.8 ns. Keepers of twice the width halved the kick on s and sb but left the on gate moving by 3.9 mV peak to peak and the settling at 2.78 ns. The output stage is now driven from s and sb buffered twice, with the PMOS to vssa one inverter after that, so the order of the edges and the raised crossing are kept. In a probe run of step_response at typical the on gate of a held code now moves by 0.04 mV peak to peak and its common-source node by 0.02 mV, and the step settles in 0.72 ns. At slow the falling step is still outside the band when the record ends, 0.6 ns after the edge, so settling at slow stays open.

### 2.18 Full scale drifts at fast
With the latch driver of 2.12 to 2.16, dac_function at fast read 0.82 LSB (DVDD 1.08 V) and 0.81 LSB (DVDD 1.32 V), a gain error that grew over the pattern while vl rose from 0.29 V to 0.41 V. vl was not the path. The operating point leaves the drivers halfway, with the common-source nodes near 0.49 V, and when the drivers resolve in the first nanosecond every common-source node rises to 0.82 V together. Through the cascode gates this lifted vbc from 0.551 V to 0.645 V, and vbc, fed only through the bias shift resistor, fell back with a time constant near 40 ns. At fast the units sit near triode, so the cascode current of a unary cell fell by 0.8% (164.3 uA to 162.9 uA) while vbc fell from 0.614 V to 0.575 V between 8 ns and 60 ns. A probe run at fast with vl held at 0.35 V by a source resolved the drivers at its operating point, and there vbc stayed at 0.551 V and the cascode current within 0.1%. vbc now has 9.6 pF of cap_cmim to vssa, about six times the cascode gate load, and dac_function at fast reads 0.039 LSB (DVDD 1.08 V) and 0.034 LSB (DVDD 1.32 V). With vbc held, the full-scale step at typical overshoots by about 4.4 LSB instead of 2.4 LSB, and with the output stage of that commit the falling step took 0.95 ns instead of 0.81 ns to stay within 0.5 LSB.

### 2.19 Full scale 38% high at fast with DVDD 1.32 V
With the output buffers of 2.17, dac_function at fast with DVDD 1.32 V read 0.735 LSB and 12.8 mW, and the full-scale current was 38% above that of the DVDD 1.08 V run. Its operating point had every switch gate at vl, so the common-source nodes started near vssa, and vbc, now with 9.6 pF and a recovery time constant near 300 ns, started far from its DC level. The operating point of a master-slave driver is not unique, because clk is low at the start and every slave holds. The transient benches now set every slave to code 0, the first code of every pattern, with .ic on s and sb (benches/fixture.sp), so the cells start in their steady state. On the schematic array dac_function at fast with DVDD 1.32 V then reads 0.024 LSB and 11.2 mW, and at slow with DVDD 1.08 V 0.20 LSB (`signoff sim signoff/zantrel.toml dac_function --schematic`, commit 625680b).

### 2.20 Settling at slow and on the extracted array
Three versions of the switching path have missed the settling row. The first, with PMOS pull-downs and then NMOS pull-downs to vl (2.8, 2.11), left the falling gate tail and the master feedthrough in the held output, and settled in 2.9 ns. The second, with clocked slave inverters and late pull-downs (2.12 to 2.16), passed the clock kick on the slave nodes to the switch gates, and settled in 2.8 ns. The third buffers the output stage twice (2.17). On the schematic array it settles in 0.71 ns at typical and 0.63 ns at fast but 0.93 ns at slow (`signoff sim signoff/zantrel.toml step_response --schematic`, commit 625680b), and on the merged extraction of the drawn array in 0.87 ns at typical, 0.78 ns at fast and 1.07 ns at slow (the same without `--schematic`, commit c01d1eb). At slow the switch gates cross about 560 ps after the clk pin edge, which leaves 240 ps for the output's 220 ps of settling, and the drawn array's wiring on the switch gates and common-source nodes adds about 150 ps. A shorter path from the clk pin to the switches at slow (fewer stages after the slave, or a faster clock buffer) was the next step. Resizing the clock levels and the driver's buffers and output stage closed it without a change of topology (2.21 to 2.23).

### 2.21 Wider clock levels opened the masters late
Four ck and four ckb inverters with 12 um PMOS and 6 um NMOS instead of 8 um and 4 um, and input devices of 9 um instead of 6 um, moved the rising ck from 198 ps to 164 ps and the falling ckb from 320 ps to 250 ps after the clk pin at slow. The wider ck level loads inn, which rises only through the always-on loads after the falling clk edge, so the masters opened 56 ps later, and mo, which follows the slow rise of the master's high node, fell only 40 ps before ckb. Settling at slow improved only from 1.07 ns to 1.05 ns, because the output's tail of 2.23 stayed. The loads are now 2.5 um, which brings the opening of the masters back to its old time, and mo falls 107 ps before ckb.

### 2.22 Faster output buffers alone
Buffers after the slave of 2/1.5 um, 6/3 um and 2/2 um (PMOS/NMOS, against 1/1 um, 4/2 um and 1/1 um), with 3 um PMOS to vssa, moved the falling switch gate at slow from 613 ps to 597 ps and the rising one from 545 ps to 512 ps after the clk pin, but settling only from 1.07 ns to 1.05 ns. The edges were not what held the output (2.23).

### 2.23 Slow finish of the rising switch gate
The rising switch gate is charged through its 4 um pull-up in series with the 10 um head, and at slow it was still 130 mV short of VDDA when the falling gate crossed, with vh drooping by 67 mV. The common-source node of a cell follows the rising gate, so it dipped 59 mV below its level and recovered with the gate, and the output overshot by 5.7 LSB and took another 320 ps to enter the band for good. A 6 um pull-up behind a 14 um head alone gave 0.88 ns at slow, and together with 2.21 and 2.22 0.84 ns. The pull-ups are now 8 um behind a 20 um head, the buffers after the slave 3/2 um, 8/4 um and 2/3 um (PMOS/NMOS), and the PMOS to vssa 4 um. At slow the rising gate crosses at 438 ps and the falling one at 538 ps, the common-source node dips by 16 mV and vh by 58 mV, and the overshoot is below 0.2 LSB. These figures come from ngspice on the deck of `signoff sim signoff/zantrel.toml step_response --corner slow` with the inner nodes saved and the sizes edited (commit 15d180e), and agree with the bench on the circuit of commit f424af7. There `signoff sim signoff/zantrel.toml step_response` reads 0.54 ns at typical, 0.74 ns at slow and 0.42 ns at fast, and the figures of 2.21 and 2.22 come from the same kind of run.

### 2.24 Wider slave and output stage beyond the present sizes
Two further steps from the sizes of 2.23 made settling at slow worse. Slave stacks of 5 um instead of 4 um loaded ck and ckb, which then switched 8 and 18 ps later, and settling rose from 0.74 ns to 0.75 ns. Pull-ups of 10 um behind a 24 um head, with 10/5 um second buffers, gave 0.76 ns, because the larger gates of the output stage slowed the buffers more than the stage gained, and the switch gates crossed 6 to 7 ps later. Both were left out (the same kind of run as 2.23, on commit f424af7).

### 2.25 Overshoot at slow transistors with bcs passives
At ss, -40 C and 1.08 V with the resistors and capacitors at bcs, step_response read 0.825 ns (rise) and 0.814 ns (fall), because the step overshot by 1.16 LSB and left the band late. The falling switch gate follows the slave node that rises one clock level later, and the input edge of its output stage lifted it to 1.17 V through the gate-drain capacitance of the pull-up and pull-down, so the gates crossed at 1.03 V, close to VDDA. With both switches on, the common-source node of every cell rose by 65 mV, and it then dipped 15 mV below its level while the rising gate took another 90 ps for its last 70 mV. The charge for both moves came through the switches from the outputs. With bcs passives the 45 ohm loads pass that charge to the output faster and the LSB is 0.903 mV, so the same charge is more LSB. Faster falling-gate buffers alone (first buffer NMOS 4 um, second buffer PMOS 12 um, third buffer NMOS 6 um, PMOS to vssa 8 um) crossed lower, but the rising gate then finished after the falling gate had crossed, the node dipped 48 mV and the overshoot grew to 4.1 LSB (0.876 ns). Pull-ups of 12 um behind a 30 um head alone took the overshoot to 0.68 LSB (0.774 ns). Both together, with the falling-gate buffers one step larger (3 um, 10 um, 4 um and 6 um), cross at 0.99 V, leave 0.42 LSB of overshoot and give 0.675 ns. These are runs of a copy of step_response with the inner nodes saved, at that corner and with the routed decoder of 7.3, on which the old sizes give 0.788 ns. `signoff sim signoff/crossed_settling.toml step_response` on commit c8fd178 reads 0.675 ns there and 0.523 ns at ff, 105 C, 1.32 V with wcs passives, and the locked slow corner reads 0.750 ns. At the locked slow corner the output approaches its level from below with a time constant near 40 ps and no overshoot, so more margin there needs an earlier switch crossing, not a smaller overshoot.

### 2.26 Power above 12 mW with codes drawn independently
dac_function read its power over a pattern that held every second random code for three cycles, so 4.6 of the 19 latch drivers toggled a cycle, against 7.31 for codes drawn independently and uniformly. On a stretch of such codes (7.53 toggles a cycle) the macro took 12.48 mW at typical. A regression over the cycles of that run gives 7.86 mW of VDDA and 1.68 mW of DVDD with no toggle, and 0.31 pJ from VDDA and 0.06 pJ from DVDD for each toggle. A probe of one driver with a supply for each stage put 262 fC a toggle into it at typical: 21 fC in the master, 21 in its buffers, 45 in the slave, 42, 78 and 13 in the three output buffers and 42 through the head, of which about 37 fC charges the switch gate. The binary drivers drew as much as the unary ones for 1 to 8 um of switch gate.

Each change below was run with `signoff sim` on a copy of the tree (step_response at slow and at ss with bcs passives, dac_function at typical, extracted array, and the model bench at slow where it is named). The step at ss with bcs passives overshot by 0.43 LSB against the 0.5 LSB band, and almost any lighter stage moved the crossing and took the overshoot beyond the band.

1. The unary chain lighter throughout, with the head unchanged: pull-ups of 10 um, buffers of 2.5/2.5, 7/2.8 and 1/3 um, a PMOS to vssa of 4.5 um, an NMOS to vl of 3 um, master and slave keepers of 0.3 and 0.5 um and master buffers of 0.6 um. The probe gave 200 fC a toggle, but the gates crossed at 1.02 V instead of 0.91 V at slow and the step overshot there too, so it settled in 0.859 ns at slow and 0.878 ns at ss with bcs passives, 14% worse at slow. Not kept.
2. Half-width drivers on the four binary cells alone: 12.17 mW, 0.734 ns at slow and 0.727 ns at ss with bcs passives. Not enough alone.
3. The drivers of 2 with the unary chain of 1, but pull-ups kept at 12 um, the head at 60 um and the master and its buffers at their sizes: 11.80 mW, 0.743 ns and 0.710 ns. The head's gate is static, so its width costs no charge a toggle, and vh droops 56 mV at slow instead of 87 mV, so the rising gate finishes before the falling gate crosses. In the sign-off of commit 31e2f6e this circuit met every row but the function row at fast with DVDD 1.08 V, whose run stopped (4.16), and the model's SFDR at slow sample 2 fell from 62.8 to 60.2 dBc, at the third harmonic. The binary cells' switch gates carry wiring that does not shrink with the cell, so with a half-width slave their currents turned on about 10 ps after the unary cells', and the same parameters with the binary waveforms moved 10 ps earlier gave 62.2 dBc in the model.
4. The drivers of 3 with the binary drivers' master and slave at the unary driver's sizes and their later stages at 0.4 of its width: 11.89 mW, 0.751 ns at slow, 0.718 ns at ss with bcs passives and a model SFDR at slow of 63.7 and 65.3 dBc. Kept.

With the master keepers at 0.3 um and its buffers at 0.6 um as well, the power was 11.73 mW, but the master resolved later at the rising edge: setup at ss with both supplies at 1.08 V rose from 204 to 248 ps and hold from 117 to 144 ps, past the decoder's output hold budget of 0.125 ns. The master keeps its sizes.

## 3 Calibration

### 3.1 300 um2 per sense resistor missed the match
Two 1 kohm rppd segments of 161 um2 per resistor gave a pair mismatch sigma of 0.123% in 20 fixed-seed samples at typical, 0.37% at three sigma against 0.31%. The kit's rppd mismatch works out near 1.56% um per resistor, so each resistor is now two segments of 244 um2 (488 um2), with a sigma of 0.099%.

### 3.2 Small comparator input pair
A PMOS input pair of 8 x 0.5 um gave 4.5 mV of input offset sigma in 10 fixed-seed samples at typical. At 16 x 1 um it is 2.8 mV. Longer latch devices did not move it (2.9 mV), so they are back at minimum length for speed.

### 3.3 d_cosim stalls on ports wider than 32 bits
With 75-bit trim buses on the module, the Icarus shim ran but every output stayed at 0, and a test module with 40-bit ports hung in the transient. A wrapper module gives each cell a 5-bit trim port, and the sequencer keeps its 75-bit buses.

### 3.4 Tied trim pins became a node named {dvdd}
Passing the dvdd port to 15 trim pins of an inner subcircuit made ngspice create a floating node x1.{dvdd}, so those pins read 0. The tied pins are now digital constants (d_pullup, d_pulldown).

### 3.5 Preamp clamps opened after the input had moved
With the storage clamps on the same control net as the compare input switch, part of the signal was stored and the trim loop showed about 1 mV of auto-zero residual at the sense nodes. The clamps take az directly, so they open about 2 ns before the input switches move, and the residual is about 0.1 mV at every corner.

### 3.6 Comparator input capacitance divided the stored signal
The 96 fF storage capacitors against the 16 um2 input pair passed only about 55% of the preamp output, so the gain from the sense nodes to the comparator was 5.8 at typical and 4.0 at fast. In trim_cosim fast sample 2 the comparator's offset moved all three searched cells one code (0.147 LSB against the 0.25 LSB row). The storage capacitors are now 384 fF and both preamp stages run at higher current, so 89% of the first-stage output reaches the comparator and the gain to it is 23 at typical, 14 at fast and 34 at slow.

### 3.7 Comparator hysteresis read as offset
The systematic -1.75 mV comparator offset with no mismatch was hysteresis: a falling ramp gave +1.75 mV. The set-reset latch hung directly on the StrongARM outputs and favoured the previous decision, and the 10 kohm bench sources added kickback. Equal inverters on both outputs now feed a NAND set-reset latch, and the hysteresis is within one ramp step (0.25 mV). The comparator bench ramps both ways from 1 kohm with an 8 ns clock, because clock-to-q is 2.3 ns at slow.

### 3.8 Input switch kicked sense_a at the start of compare
With 8 um input switches, the falling auto-zero control pulled sense_a down by about 22 mV through the compare switch, and every decision carried about -0.27 mV at the sense nodes. A half-size shorted dummy switch on inn, driven by the same control, cancels it to -0.015 mV at typical, -0.09 mV at fast and +0.25 mV at slow.

### 3.9 Comparator offset at fast
The comparator's input pair sat at the clamp level (vssa), so at fast its overdrive was about 1 V and the latch mismatch was referred to the input with little gain. Three fixed-seed samples at fast gave -9.75, +6.25 and beyond -16 mV, against 4.7 mV sigma at typical. A 32 um2 pair (3.25 mV of hysteresis) and a weak tail (2.25 to 4.75 mV of hysteresis) were tried and rejected. The clamps now return the storage capacitors to vcm, one PMOS diode drop below VDDA, so the pair starts every decision near gm/ID 6. In cal_offset at fast (10 fixed-seed samples, preamp and comparator, referred to the sense nodes) the threshold spread fell from a sigma of 0.51 mV with the old clamps to about 0.1 mV.

### 3.10 Trim gates settled too slowly at slow
At slow the trim bit gates charged through one 0.3/0.13 um pass device with about 0.1 V of overdrive, so code 24 read +0.62 LSB 24 ns after bit 3 was set against +0.97 LSB settled, and a one-cell trim loop ended at -0.34 LSB. Each bit now has one pass finger per source finger, so every gate settles like bit 0, within 0.1 mV of vbn in 20 ns. The off pass devices leak a little more from vbn, which lowers every cell, the reference and the trim step together by 0.33% at fast.

### 3.11 Operating point with every trim bit low
d_cosim gives its first outputs only after the operating point, so that point had every trim bit low. After reset the 15 bit-4 gates (about 21 pF) charged from vbn, which sagged by about 50 mV and recovered with a time constant near 1.5 us, and every cell read 22% low at the first comparison. Gates in the d_cosim wrapper now pass the pins to the trim outputs while rst_n is low, which is what the sequencer does after reset.

### 3.12 d_cosim output delay
d_cosim has its own output delay of 1 ns by default, which the bridges' settings did not cover, so the sequencer's outputs came 1 ns after cal_clk. The model now sets delay=100p.

### 3.13 Residue read in data mode
The first residue was read after the search in data mode and came out +0.078 LSB, while the cal switch currents at the comparison of code 16 gave +0.0003 LSB. In data mode the spare unit dumps into VDDA through a switch gated by vbc, which pulls its common-source node low, and it carries 9.1 uA instead of 9.9 uA. The residue is now read from the cal switch currents at the comparison that tried the found code, which is what the comparator judged.

### 3.14 A looser XSPICE truncation tolerance gave wrong decisions
XSPICE sets trtol to 1 when a deck holds code models. Raising it to 7 cut the typical trim_cosim run from 364 s to 246 s, but four of fifteen decisions went against the sign of the current difference. The default is kept.

### 3.15 Bench input changed on the clock edge
In a hand bench cal_start rose at the rising edge of cal_clk, and Icarus saw the clock first, so the start was missed. Bench inputs change at the falling edge.

### 3.16 Clamp level too high for the NMOS clamps at slow
With vcm set by a diode at gm/ID 8 it sat 0.46 V above vssa at slow, so the NMOS clamps had about 0.1 V of overdrive and the PMOS clamps none. The storage capacitors did not finish charging in the 16 ns auto-zero, and in trim_cosim at slow the residual after auto-zero rose from 0.08 mV to 0.72 mV, with one decision against the sign of the current difference. A diode at gm/ID 6 puts vcm at 0.33 V at slow, and clamps of 2.4 um bring the residual back to 0.09 to 0.10 mV (two fixed-seed samples).

### 3.17 A trim bit took 30 ns to turn off in the drawn array
The clamp of each trim bit is driven by a ratioed inverter whose pull-up was 0.15/8 um. In the drawn array its output (tb) carries about 10 fF of wiring, so after the trim pin fell the clamp stayed off for about 17 ns at slow, and the 16-finger gate of bit 4 then emptied through a single 0.3/0.13 um clamp, about 30 ns in all (5.7). The search compares 32 ns after turning a bit off, and in trim_cosim at slow the last two comparisons no longer differed by one trim step, so the residual read from them was 13.5 to 16.6 mV. The pull-up is now 0.15/2 um and the clamp has one finger per source finger. The block bench `cal_trim_bit` (bit 4 off within 1% of its on current, from the pin edge) gives 3.3 ns at slow, 2.6 ns at typical and 2.4 ns at fast against 10.3, 8.2 and 9.3 ns before (`signoff sim benches/blocks/blocks.toml cal_trim_bit --corner slow,typical,fast`), and the project's row trim_bit_off holds it under 8 ns. Each pull-up now draws up to about 3.4 uA at fast while its bit is set. With the nodes of bit 4 plotted from the block bench at slow and fast, tb rises to VDDA in 5 to 10 ns with a short step where the clamp's gate capacitance couples, the bit's gate falls from vbn to vssa within about 1 ns once tb passes the clamp threshold, and vbn moves by less than 10 mV. While the gate falls, its gate-drain capacitance pulls up to 60 uA (slow) and 85 uA (fast) out of the tail for about 1 ns, which the search sees only as a short kick on the cell current long before its next comparison. At fast the off fingers of the five bits still leak 0.27 uA (0.03 LSB) into the tail at 105 C. The drawn array stays DRC clean and LVS matched (`signoff run signoff/cell_array.toml`, SIGNOFF PASS), static_linearity at slow reads `chain_settle_lsb` 0.00003 to 0.00004 LSB in samples 1 and 2, and trim_cosim at slow gives a residual of 0.18 to 0.26 mV, the tester's code in 3 of 3 cells in both samples and residues within 0.057 LSB (`signoff sim signoff/zantrel.toml trim_cosim --corner slow --samples 2`).

### 3.18 Sense pair mismatch put the rounding edge among the cells
The search keeps a trial bit while the cell reads less than half a step (about 0.06 LSB, 1.25 mV at the sense nodes) above the reference, and every error common to the 15 decisions moves that edge for all cells together. The sense pair of two 488 um2 resistors matched to 0.30% at three sigma (0.95 mV, 0.048 LSB), so in some samples the edge fell inside the cluster of cells (spread about 0.02 LSB) and the trimmed cells split into two groups a step apart. Each resistor is now four 500 ohm segments of 30 um by 57.4 um (6.9k um2), interleaved with the other resistor's, and 20 fixed-seed samples at typical give a mismatch sigma of 0.028% and -0.086% to +0.081% at three sigma (`signoff sim benches/blocks/blocks.toml cal_sense --corner typical`). The larger segments carry their own capacitance: the pair alone now has its pole at 350 MHz at slow, against 4.4 GHz before.

### 3.19 Switching kick still on the sense nodes at the comparison
When auto-zero ends, the input switches of the preamp dump their charge onto gp and sense_a and the shorted dummy dumps less onto sense_b, so sense_a - sense_b carries a kick of about 10 mV that the sense pair lets go with a time constant near 2 ns. The first stage drove 30 um2 gates of the second stage through 6.25 kohm, a pole near 2.4 ns at slow, and what was left at the comparison 8 ns later read as -0.38 to -0.41 mV of preamp residual in static_linearity at typical with the larger sense pair, 0.02 LSB off the rounding edge. The old offset bench fed the preamp from ideal 2 kohm sources and did not see it. Both gain stages now use small pairs (32/0.25 um and 40/0.25 um), whose offset is stored anyway, the input switches are 4 um and the dummy is a full copy of the compare switch. With the sense pair and the array's wiring on both inputs, the threshold at the sense nodes with no mismatch moved from 0.18, 0.44 and 0.55 mV at slow, typical and fast to -0.04, 0.01 and 0.02 mV, and the gain to the comparator fell from 33, 22 and 12 to 32, 19 and 10.5. cal_offset now feeds the preamp through the sense pair with the extracted wiring capacitance and reads each input settled at the end of its step.

## 4 Benches

### 4.1 A 2 ps time step made the whole-circuit run 30 minutes long
`tran 2p` sets the largest time step to 2 ps, and 4 ns of the whole circuit took 2,050 time points and 132 s. With a 20 ps step the truncation error sets the step (about 70 points a nanosecond), and 8 ns take 45 s.

### 4.2 Every operating point of the core needs gmin stepping
The first tester procedure set the holding latches with nodesets and renewed them with alterparam and reset. Each reset re-expands the netlist (about 5 s) and each operating point of the core took about 2,000 Newton iterations, so one run passed 30 minutes. DC sweeps from the previous point did not help: every point that moved a trim bit, a preamp phase or a latch fell back to gmin stepping (about 300 iterations). The tester procedure now runs its phases as one transient, stopped and resumed from Python, and the code sweep as a second transient with a 2 ns clock.

### 4.3 Settled error read during the master feedthrough
dac_function first read each code 0.15 ns before the next pin clock edge, which lies in the disturbance of 2.11, and the error moved between -1.5 and +2 LSB within 100 ps of sampling time. The code is now read at the pin's switching edge, the last instant that belongs to it.

### 4.4 The slow corner ran four times longer than typical
Eight nanoseconds of the whole circuit took 194 s at slow against 45 s at typical with the same number of time points and Newton iterations. The default sparse solver spent 180 s of it in factorisation, refactoring as the tiny leakage conductances at -40 C failed its pivot test. With `.option klu` the same run takes 35 s of analysis. KLU breaks .noise, so a noise bench must set its own options.

### 4.5 The tester transient stopped at the iref pin
The tester procedure of static_linearity runs its trim phases as one transient, stopped, changed with alter and resumed from Python. At typical and fast every mismatch sample stopped within the first microsecond with a time step too small at the iref pin, on the first step after a resume or in a quiet phase. A 1 pF capacitance at the pin, reltol 1e-4, an iteration limit of 50 at each time point, pins moved in four smaller steps and 10 pF on vbc each moved the point of failure but did not remove it. At slow the trim runs through (146 phases, 623 s), but three of four samples then stop at the check of the switch gates, where the off gates sit 0.18 V above vl 0.95 ns after the clock. Running each decision as its own short transient from the operating point at its trial code avoided the stop but took about 100 s a cell, too slow for 12 runs in CI. The tester procedure now runs without stopping (4.6).

### 4.6 Tester decisions from cell currents
Every tester pin of static_linearity now follows a PWL schedule written before the run, and the session runs two transients that are never stopped: the trim at 27 C and 1.20 V, then the sweep at the corner. Each pin is its schedule through a VCVS, whose gain is altered between the transients, in series with a DC hold source that carries the trim codes in the sweep. The trim transient reads the cascode current of all 15 unary cells against the parked binary cells and spare unit at the six codes of a descending chain (31, 30, 28, 24, 16, 0), which only turns trim bits off and so draws no gate charge from vbn. One parked cell is then compared twice through the preamp, one trim step apart, which gives the preamp's residual offset after auto-zero, its gain and both sense resistor values. The decisions are computed from those figures with the search of the sequencer. All 12 runs at the three corners went through, at 4.1 to 5.6 CPU minutes each.

### 4.7 Latch drivers metastable at the operating point
The .nodeset of the holding latches is dropped by the gmin stepping that every operating point of the core needs. Both slave nodes of every driver sat at 0.62 V, every switch gate at 1.15 V and every unary cell split its current between outp and outn during the trim. The latches are now set with .ic, which holds them through the operating point.

### 4.8 Codes read before they had settled
The code sweep clocked a new code every 2 ns and read it 0.95 ns after its switching edge, inside the 2.9 ns settling of the previous step, so the superposition of cell weights missed the converted codes by 0.24 LSB and the off switch gates still sat 0.18 V above vl at slow. Each code is now held 9 ns and read 7.9 ns after its clock edge, and again 3 ns earlier. The two reads agree within 0.01 LSB, and the superposition misses ten check codes spread over the range by at most 0.01 LSB.

### 4.9 Trim can leave INL worse than untrimmed
On the schematic the 14 units of a cell give it a spread of about 0.03 LSB, against a trim step of 0.12 to 0.13 LSB, so the search can only help a cell beyond half a step and otherwise leaves a residue of up to half a step. The search also rounds off centre. A code is kept while the cell sits less than the rounding point above the reference, and in the 12 runs that point lay between 0.034 and 0.090 LSB, against half a step (about 0.065 LSB at the step from code 15 to code 16). The half-step source gives 0.057 to 0.059 LSB at slow and 0.063 to 0.066 LSB at fast, and the sense pair mismatch (up to 0.11%) and the preamp's residual offset (-0.07 to -0.15 mV) move the point by up to 0.03 LSB either way. Between 0 and 4 cells a run end off their nearest code. In slow sample 1 two cells 0.043 and 0.058 LSB above the reference at code 16 ended at code 15, 0.08 to 0.09 LSB below it, and INL with the preamp codes read 0.14 LSB against 0.10 LSB untrimmed. In slow sample 2 the same rounding took it from 0.16 to 0.10 LSB. The earlier reading of 0.75 LSB after trim against 0.60 LSB before also carried the reading error of 4.8, and its figure after trim was the worst of the comparator offset variants, which the untrimmed figure was not. static_linearity prints the rounding point (`rounding_point_lsb`), the cells left off their nearest code (`codes_not_nearest`) and the INL at the nearest codes (`inl_nearest_codes_lsb`). A half-step source that tracks half of bit 0 at every corner would remove the part of the bias that follows the corner, and a closer sense pair the part that follows the sample. No circuit was changed for it, because INL stays within 0.21 LSB. The comparator's three-sigma offset (2.1 mV, 0.095 LSB) moves the rounding point by more than half a step, which is why most cells move one code in the offset variants.

### 4.10 Settling referred to a disturbed level
step_response read the final level of each step at a fixed instant, 50 ps before the next switching edge. At typical that instant lies where the masters have taken the next code and move the held output, so the settling band was centred on a disturbed level. Each held level is now the mean over its quietest 0.2 ns window after the edge, and the settling time still runs from the rising clk edge at the pin to the last exit from the band before the next switch.

### 4.11 Operating points of the extracted array took 5 to 9 s each
The extracted array holds 4,580 finger devices and 6,688 capacitors, and an operating point with the default sparse solver took 4.8 s of analysis (33 Newton iterations). With `.option klu` it takes 1.5 s, and a nodeset of vbn and vbc near their working levels lets every point with a trim bit set converge by direct Newton (about 20 iterations) instead of gmin stepping (9 s). A run of array_linearity, 95 operating points, then takes 180 to 235 CPU seconds.

### 4.12 The sign-off ran 81 minutes on 8 cores
The whole `.ci/run` of commit eb87319 took 81.5 minutes against the 60 minutes that CI aims at, with 481 CPU minutes. The ripple benches ran 140 ns each (20 to 25 CPU minutes), the comparator fault reran the whole trim search at every corner (692 s), and one static_linearity run took 30 minutes on a trim chain that had not settled (5.7). The ripple window now starts at 20 ns and ends at 120 ns, one whole 10 MHz period after the bias settles from the full-scale steps, and gives the same figures as before (0.0003 LSB digital at typical, 0.0010 LSB analog at slow). The static sweep holds each code 6 ns instead of 9 ns, because every code read 4.9 ns after its clock edge was within 0.002 LSB of its reading 3 ns later at all three corners. The comparator fault is caught by comparator_decision, a bench of the comparator alone that takes seconds (4 wrong decisions of 4 at every corner with the fault, none without). A larger maximum time step (50 ps against the 20 ps that ngspice takes from the print step) gave 16% fewer time points in dac_function but 8% more analysis time, because each step needed more Newton iterations, so it was not kept.

### 4.13 The first search started from a half-held latch
In the sign-off of commit 1fa0b83, trim_cosim at slow sample 1 trimmed cell 0 to code 7 (residue 1.71 LSB), while the other five runs met trim_search within 0.056 LSB. At the start of that run cell 0 carried 6 uA instead of about 280 uA: the deck set the holding latch drivers to code 0 with `.nodeset`, which ngspice drops when the operating point needs gmin stepping (4.7), and with the resized output stage one driver's slave settled half way, with both switches nearly off. The bias and the sense nodes were still recovering during the first auto-zero, so the first decision went against its sign. The deck now sets the latches with `.ic`, as static_linearity and the deck benches do, and every run meets trim_search within 0.020 to 0.048 LSB, with the tester's code in 3 of 3 cells and an auto-zero residual of 0.15 to 0.28 mV (`signoff sim signoff/zantrel.toml trim_cosim --samples 2`).

### 4.14 Time-step settings of the whole-circuit decks that were not kept
Each setting was first tried on a probe copy of dac_function over its first 10 ns at typical, where gear with the default trtol of 7 and 20 ps steps at most took 2,796 Newton iterations and rejected 88 steps. A largest step of 10 ps took 3,780 iterations, because there were 65% more steps at 3.4 iterations each. An iteration limit of 30 a time point left the rejections and the iterations exactly as they were, so the rejections come from the truncation error and not from failed Newton solves. reltol 2e-3 saved as much as trtol 14 (2,299 against 2,330 iterations) but loosens every Newton solve as well, and vntol 1e-5 with abstol 1e-10 saved 2% of the transient (and 37% of the operating point). The trapezoidal method took 2,218 iterations, and 2,207 with trtol 14, but the decks keep gear, which the kit's MOS needs against the time step too small of the tool notes. trtol 14 with 40 ps steps took 2,176 iterations against 2,139 with 30 ps, because 81 rejections came back.

On whole runs the looser settings moved the settled code errors of dac_function, because a code that has just changed is still settling when it is read 1 ns after its switching edge. trtol 14 with 30 ps steps moved the error of single codes by up to 0.011 LSB at typical and gave 0.031 LSB at slow with DVDD 1.08 V, against 0.070 LSB in the sign-off of commit dbf3e63. trtol 28 with 40 ps steps gave 0.074 LSB at typical against 0.038 LSB and moved held_move_lsb from 0.0045 to 0.0092 LSB. dac_function therefore keeps the default truncation and 20 ps, and only its record is shorter. In step_response a largest step of 20 ps took 56% fewer iterations but read the settling time 18 ps short at typical (0.5225 ns against 0.5404 ns), a third of the 0.05 ns margin at slow, so that bench takes 10 ps (2.0 ps short at typical and 2.5 ps at slow).

### 4.15 The on-chip search stopped at its operating point at slow sample 1
In the sign-off of commit 4888874, with the larger sense pair and the resized preamp, trim_cosim at slow sample 1 ended before its transient: `Transient op failed, timestep too small`, after a singular matrix at the internal node of the rail's shift resistor. The tester's session had met the same trouble at slow on the extracted array and gives every node a shunt of 1 Tohm (at most 1.3 pA, 1e-6 of a unit). The search deck now sets the same option, and its operating point converges at slow sample 1.

### 4.16 dac_function stopped at 53.5 ns at fast with DVDD 1.08 V
With the record of 56 ns, the run at fast with DVDD at 1.08 V stopped at 53.5 ns, a clock edge, with a time step too small, and ngspice named the branch of the trim pins' source. The same deck with the comparator's latch set by `.ic`, or with the trim pins fed through 1 kohm, stopped at the same instant and named another source. With a shunt of 1 Tohm on every node, as in the tester's session (4.15), it completed, and at slow with DVDD at 1.08 V the shunt moved the settled error from 0.1047 to 0.1043 LSB and the power by 0.0001 mW. The deck now sets the shunt.

### 4.17 Ripple read from the truncation error
With the drivers sized to their loads, ripple_digital read 0.048 to 0.103 LSB in the sign-off of commit 5a64602, against 0.0008 to 0.016 LSB on the circuit before. The asymmetry of cell 7's switching instants was flat to within 0.1 ps but for single pattern periods where it jumped by 2 to 3 ps and back, and at fast it moved between two levels 2.5 ps apart for tens of periods. That is the size of the error that four times the default truncation tolerance allowed. With the default tolerance the same circuit read 0.014 LSB at typical and 0.006 LSB at fast (`signoff sim signoff/zantrel.toml ripple_digital` on a copy of the tree, 1,051 and 1,088 s of analysis against 667 and 755 s). The deck keeps the default.

## 5 Layout

### 5.1 pSD too close to the trim pull-up gate
The first drawing put pSD 0.22 um around the active of the 0.15 um trim pull-ups, and the kit's deck flagged all 75 (pSD.i wants 0.30 um from a PFET gate). pSD now reaches 0.30 um beyond the active on every side.

### 5.2 Contacts wider than the short gates
The poly comb of a single 0.13 um finger was only as wide as the gate, so its 0.16 um contact lay partly off poly (Cnt.d and Cnt.g, 572 errors). The comb now extends 0.15 um on either side of every gate contact.

### 5.3 Tie via at the end of the tap Metal1
In the slices a tap stops 0.3 um inside the lane, where the first track and its Via1 sit, so the via had no Metal1 end cap (V1.c1, 100 errors). Every tie via now has a Metal1 pad of its own.

### 5.4 Slow tail of the step on the extracted array
On the merged extraction at typical, step_response held the rise from code 0 to 255 at 1 to 2 LSB above its final value until 8.3 ns, and the fall was still moving by 0.55 LSB at the end of the record, so the bench gave no figure. The Metal4 buses were stacked vbc, outp, outn, sense_a, so outp had 79 fF to vbc, which is held only through the bias's 28 kohm shift resistor. With the outp to vbc and outn to sense_a capacitors deleted from the merged netlist the bench settled in 2.90 ns (rise) and 0.89 ns (fall), against 2.89 ns and 0.87 ns on the schematic array. Deleting every capacitor between vbn and a signal net (3.4 pF, mostly tails and trim pins) left the fall outside the band. Every bias, output and sense line is now drawn with a vssa track or bus on either side, and outp to vbc is down to 2.9 fF. The fall still ends outside the band on that drawing. It settles in 0.87 ns once the 323 fF between swp or swn and other signal nets is deleted, and deleting the 1.2 pF between the shields and the guarded nets does not help. The shields moved the guarded tracks to the left of each slice, so the swp and swn tracks now lie side by side (96 fF, against 32 fF before). The switch gates now have a vssa track on either side as well (80 fF to other signal nets), and the bench settles in 2.90 ns (rise) and 0.89 ns (fall).

### 5.5 Auto-zero residual of the preamp on the extracted array
trim_cosim on the merged extraction at typical left 1.2 mV and 24.7 mV of input-referred residual after auto-zero, against 0.04 to 0.06 mV on the schematic array, and in sample 2 cells 0 and 14 were trimmed to code 7 (residue 1.03 LSB against 0.25). The extraction put 319 fF between the trim pins and vbn, because the vbn track of each slice lay beside a trim-pin track, and 2.3 pF between the tails and vbn, from vbn and tail tracks side by side in every column and from Metal2 bars that crossed the whole lane under every track. vbn is fed through the 28 kohm shift resistor, so each trim bit that toggled moved the current of every cell and the preamp's bias for tens of nanoseconds. The bias lines are now shielded by vssa tracks, a bar runs only as far as the track of its own net, and a gate joins its track through a Metal1 strip, which brought trim pins to vbn to 16 fF and tails to vbn to 0.49 pF. On that drawing trim_cosim gave residues of 0.012 and 0.113 LSB and residuals of 0.37 and 0.89 mV. sense_a then carried 544 fF and sense_b 139 fF. Each slice now holds a dummy track of the other sense node, and the output and sense buses lie at the top of the bus stack, so their Metal5 drops are short (sense_a 293 fF, sense_b 228 fF).

### 5.6 Short Metal2 bars below the minimum area
Cutting the bars back to their own tracks left 42 bars of a single contact shorter than the Metal2 minimum area of 0.144 um2 (M2.d). A bar is now at least 0.6 um long.

### 5.7 Trim chain unsettled on the extracted array
In the sign-off on the merged extraction, static_linearity at slow sample 3 read INL 0.99 LSB and DNL 0.91 LSB, and its untrimmed INL 0.50 LSB. The tester reads every cell at trim codes 31, 30, 28, 24, 16 and 0 in turn, and its check of those reads (`chain_settle_lsb`) gave 1.56 LSB. The same check gave 1.98 LSB at typical, where it did no visible harm because the cells there sit close to code 16. The cause is in the trim bit, not in the drawn wiring: when a bit is turned off its pass device opens at once, but its clamp to vssa is driven by a ratioed inverter whose 0.15/8 um pull-up needs about 17 ns at slow to lift the clamp gate, and the gate of the 16-finger bit then discharges through the 0.3/0.13 um clamp by about 30 ns after the pin edge. Until then the source fingers keep their gates at vbn. The chain phases of 25 ns were read before the change had finished. With phases of 50 ns the same bench read `chain_settle_lsb` 0.0006 to 0.0008 LSB at slow, trim codes 15 to 17, INL 0.12 to 0.16 LSB and DNL 0.09 to 0.15 LSB in four samples (`signoff sim signoff/zantrel.toml static_linearity --corner slow --samples 4`, commit 27ef05e, extracted array), and 0.0002 LSB with INL 0.11 to 0.16 LSB at typical. The trim bit itself was then made to turn off in a few nanoseconds (3.17), because the on-chip search has only 32 ns between turning a bit off and its next comparison, and the tester's phases are now 30 ns, read 20 and 30 ns after each change.

### 5.8 Temperature check of static_linearity failed on the extracted array
In the sign-off on the merged extraction, six of the eleven static_linearity runs that finished stopped at the bench's own check of the temperature change: vbn agreed with the fresh run at the corner within 0.13%, but the current of cell 0 differed by 0.11% to 2,471%. The fresh run took a plain `op`, which ignores the `.ic` lines that hold every latch driver at code 0, so a holding slave could settle in another state there, while the session's transients apply them. The fresh run now takes the first point of a transient, as the session does, and session and fresh run agree within 0.000003% (vbn and cell 0) in every run at the three corners (commit 27ef05e). Slow sample 1 stopped earlier, at the operating point of its trim transient: gmin stepping, source stepping and the transient operating point all failed with a time step too small at iref. A shunt of 1 Tohm from every node to ground (`option rshunt`, at most 1.3 pA, a millionth of a unit) lets it converge, and the session and the fresh run both use it.

## 6 Model

### 6.1 Chain currents moved with vbn
The model bench first read each cell's trim chain as absolute cascode currents, 10 ns after each change. In a run on a netlist from before 3.17 the binary cells, whose codes never change, fell by 5% along the chain, because clearing the same bit in all 15 cells at once pulls vbn and only iref refills it, and the bit weights came out up to 30% light. Each chain level is now taken against the binary cells read at the same instant and scaled by their current at the first read, where vbn is still at its operating point, and each code is read 30 ns after its change as in static_linearity. On the current netlist the reads 10 ns apart agree within 0.001 LSB at typical and fast and 0.03 LSB at slow.

### 6.2 A second ngspice session in one process
model_check first ran the array deck for the output admittance in a second ngspice library session after the session of the tester procedure. The deck stopped with `Unable to find definition of model ... res_rppd`, because the library loads the kit's compiled device models once a process. The array deck now runs in a process of its own (`benches/model.py --admittance`).

### 6.3 A cell switching outside its own period stopped the model bench
With the planted fault of the crossed clock phases, latch driver 7 switches half a period early, and the bench stopped because that cell's current never crossed half in its turn-on period, so the run gave no SFDR at all. Such a cell is now counted (`cells_switching_elsewhere`) and the model takes its waveforms as they are. The model also takes the period before a switch, whose masters already hold the next code, as an event of its own (held on or off with the next code), so the master feedthrough and an early switch both reach the spectrum. With the fault the model gives 35.5 dBc at typical (`signoff sim signoff/zantrel.toml model --corner typical --samples 0` on a patched copy of commit 8f2f7ed).

## 7 Logic

### 7.1 The decoder did not close at 1 GHz at the slow Liberty corner
Routed by the OpenROAD flow, the decoder's retiming outputs missed setup by 0.16 ns at slow with the 5% derate: clock tree 0.36 ns, flop 0.33 ns, the complement's inverter 0.06 ns and the flow's output buffer 0.14 ns, against 0.73 ns. Without the output buffer and with buf_8 in the clock tree the outputs met, but the thermometer between the registers then missed by 0.018 ns. Moving the whole thermometer ahead of the input register closed that path, but left d only 0.4 ns after the clk edge and made step_response at slow settle in 1.68 ns, because some unary bits reached the input register a cycle late in the transistor bench. The decoder now predecodes each pair of MSBs one gate deep ahead of the input register, finishes the thermometer with one AND-OR gate between the registers, and takes each complement from the Q_N of its true bit's flop (doc/logic.md section 4). logic_flow then gives 0.024 ns of setup slack and 0.053 ns of hold slack as the worst of both blocks and both corners, and step_response at slow settles in 0.745 ns.

### 7.2 The standard-cell sequencer was unpowered in the top-level run
The one run of `make top` (circuit/zantrel.sp at typical, 62 CPU minutes, commit 8c1699c) read no search: cal_busy, cmp_clk and the park of cell 7 stayed low for the whole 835 ns. The sequencer's SPICE netlist took its supplies as the last two of 189 ports, and ngspice 45 read the dvdd at the end of that instance line as the parameter of the same name, which made a node of its own and left every cell of the sequencer unpowered. A deck of one resistor in a subcircuit of 189 ports shows it: with `.param dvdd` defined, the supply draws no current when dvdd and dvss are the last two nodes of the instance line and 1.2 mA when they are the first two. The netlist writer now puts the sequencer's supplies first (scripts/decoder_netlist.py). A copy of benches/top.sp of commit 3936925 stopped at 40 ns, run at typical, then shows the sequencer leaving idle at the first rising edge of cal_clk after cal_start rose: cal_busy and park7 rise at 19.07 and 19.03 ns.

The powered sequencer makes the run far longer. In those 40 ns ngspice took 1,064 time points and 4,260 Newton iterations in 1,406 s of analysis, 935 s of it device load, about 0.22 s an iteration for the 11,100 MOS instances of the sequencer and the rest of the macro, and a settled cal_clk cycle took about 160 accepted points. The 104 cycles of reset, search and scan then need about 6 CPU hours a corner, against 62 minutes when the sequencer's devices sat unpowered at one iteration a point.

### 7.3 A cal_start held through a reset restarted the search
The sequencer's edge detector cleared its copy of cal_start in reset, so a cal_start held high through a reset looked like a new rising edge at the first cal_clk edge after it. A full search then started, and the trim outputs left the fused codes on the trim pins until the next reset. The datasheet's trim procedure raised cal_start and pulsed rst_n without lowering it, which did exactly that. The copy now leaves reset high, so a search starts only on a rising edge after the sequencer has sampled cal_start low since reset, and logic_bench holds cal_start high through a reset and checks that no search starts and the trim stays on the pins. trim_cosim started its next search at the cal_clk edge right after each reset, so each search now starts one cycle later.

### 7.4 The benches simulated the decoder without its clock tree
The whole-circuit benches took the synthesised decoder, whose 29 flops were clocked from the clk pin directly, while the routed block has a clock tree of nine sg13g2_buf_8. The retiming outputs therefore left the flops about 0.3 ns early, and the retiming to latch driver path was covered by the flow's timing alone (0.024 ns of setup slack at slow). The flops' clock inputs also loaded the clk pin, whose edge at ss, -40 C and 1.08 V crossed half DVDD 32 ps later and reached 90% only after about 600 ps, so the analog clock buffer raised ck 174 ps after the pin instead of 131 ps. The benches now simulate the routed netlist with the flow's extracted wire capacitance (`flow/decoder/routed.sp`, Zantrel logic flow, section 5). On transistors the clock tree adds 177 ps at slow and 94 ps at fast, the slowest retiming output arrives 610 ps after the clk pin at slow, and dac_function with DVDD at 1.08 V (slow) and 1.32 V (fast) reads 0.099 LSB and 0.031 LSB. Power at typical rose from 10.09 mW to 11.29 mW with this and the output stage of 2.25.
