bias_pin iref pin level and the compliance left to the reference source
* ==============================================================================
* bias_pin.sp  Level of the iref pin
* ==============================================================================

* The pin sits at the top of the level-shift resistor, so it carries vbc at DC.
* A source sinking from VDDA has VDDA less that level as its compliance.

vdda    vdda   0  {vdd}
iref    vdda   iref  10u
xbias   iref  vbn  vbc  vdda  0  bias

.control
op
let compliance = v(vdda) - v(iref)

echo "iref_v = $&v(iref)"
echo "vbn_v = $&v(vbn)"
echo "compliance_v = $&compliance"
dc iref 9u 11u 1u
let slope = (v(iref)[2] - v(iref)[0]) / 2u / 1000
echo "iref_kohm = $&slope"
.endc
.end
