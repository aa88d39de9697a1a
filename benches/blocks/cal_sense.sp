cal_sense  Sense resistor pair value and match

* ==============================================================================
* cal_sense.sp  Sense resistor pair value and match
* ==============================================================================

vdda    vdda     0        {vdd}
xsense  sense_a  sense_b  vdda  sense

* Cell under test and reference at their nominal trim currents
isink_a sense_a  0        160u
isink_b sense_b  0        150u

.control
op
let r_a = (v(vdda) - v(sense_a)) / 160u
let r_b = (v(vdda) - v(sense_b)) / 150u
let match = 100 * (r_a - r_b) / r_b
echo "sense_a_v = $&v(sense_a)"
echo "sense_b_v = $&v(sense_b)"
echo "r_a_ohm = $&r_a"
echo "r_b_ohm = $&r_b"
echo "mismatch_pct = $&match"
.endc
.end
