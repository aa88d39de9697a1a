cal_preamp  Preamp gain, stored offset and supply current at DC

* ==============================================================================
* cal_preamp.sp  Preamp gain, stored offset and supply current at DC
* ==============================================================================

.param en_level=1 az_level=0 common=0.88

vdda     vdda     0        {vdd}
vdda_pre vdda_pre 0        {vdd}
iref     vdda     iref     10u
xbias    iref     vbn      vbc      vdda     0        bias

ven      en       0        {en_level * dvdd}
vaz      az       0        {az_level * dvdd}
vinn     inn      0        {common}
vinp     inp      0        {common}

xpre     inp      inn      az       en       outp     outn     vbn  vdda_pre  0  preamp
cloadp   outp     0        20f      ; comparator input, estimated
cloadn   outn     0        20f      ; comparator input, estimated

* ------------------------------------------------------------------------------
* Gain at ap - an across the input range
* ------------------------------------------------------------------------------
* The gain is taken at the amplifier side of the storage capacitors, where a
* decision at operating points is read.

.control
foreach common 0.69 0.88 1.07
  alterparam common = $common
  reset
  let low = $common - 2m
  let high = $common + 2m
  dc vinp $&low $&high 1m
  let diff = v(xpre.ap) - v(xpre.an)
  let gain = (diff[4] - diff[0]) / 4m
  let name = floor($common * 100)
  echo "gain_cm$&name = $&gain"
end

alterparam common = 0.88
alterparam az_level = 1
reset
op
let stored = (v(xpre.ap) - v(xpre.an)) * 1000
let on_current = -i(vdda_pre) * 1e6
echo "stored_offset_mv = $&stored"
echo "on_current_ua = $&on_current"

alterparam en_level = 0
alterparam az_level = 0
reset
op
let off_current = -i(vdda_pre) * 1e9
echo "off_current_na = $&off_current"
.endc
.end
