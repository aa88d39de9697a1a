switching_rail_ac  Impedance of the driver rail vl against frequency

* ==============================================================================
* switching_rail_ac.sp  Driver rail impedance and loop damping
* ==============================================================================

vdda     vdda     0        {vdd}
iref     vdda     iref     10u
riref    iref     vdda     100meg
ciref    iref     0        1p
xbias    iref     vbn      vbc      vdda     0        bias
xrail    vl       vbn      vdda     0        driver_rail

* 1 A of AC current into vl reads the impedance in ohms
itest    0        vl       dc 0 ac 1

.control
ac dec 40 10k 2g
let z = mag(v(vl))
let z_low_ohm = z[0]
let z_peak_ohm = vecmax(z)
let peaking = z_peak_ohm / z_low_ohm
echo "z_low_ohm = $&z_low_ohm"
echo "z_peak_ohm = $&z_peak_ohm"
echo "peaking = $&peaking"
.endc
.end
