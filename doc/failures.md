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

## 3 Calibration

### 3.1 300 um2 per sense resistor missed the match
Two 1 kohm rppd segments of 161 um2 per resistor gave a pair mismatch sigma of 0.123% in 20 fixed-seed samples at typical, 0.37% at three sigma against 0.31%. The kit's rppd mismatch works out near 1.56% um per resistor, so each resistor is now two segments of 244 um2 (488 um2), with a sigma of 0.099%.

## 4 Benches

### 4.1 A 2 ps time step made the whole-circuit run 30 minutes long
`tran 2p` sets the largest time step to 2 ps, and 4 ns of the whole circuit took 2,050 time points and 132 s. With a 20 ps step the truncation error sets the step (about 70 points a nanosecond), and 8 ns take 45 s.
