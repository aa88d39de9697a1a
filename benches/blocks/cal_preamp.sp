cal_preamp  Preamp gain, settling, stored offset and supply current

* ==============================================================================
* cal_preamp.sp  Preamp gain, settling, stored offset and supply current
* ==============================================================================

.param en_level=1 az_level=0 common=0.88 clocked=0

vdda     vdda     0        {vdd}
vdda_pre vdda_pre 0        {vdd}
vdvdd    dvdd     0        {dvdd}
iref     vdda     iref     10u
xbias    iref     vbn      vbc      vdda     0        bias

* ------------------------------------------------------------------------------
* Phases of one decision
* ------------------------------------------------------------------------------
* Every 32 ns: auto-zero for 16 ns, wait 8 ns, comparator clock for 8 ns, as the
* sequencer runs them at 125 MHz. The input difference steps at the start of
* each auto-zero phase, through the sequence +40, +1, -40, +1, +40, -1, -40, -1
* mV, so each small decision follows a large one of either sign.

ven      en       0        {en_level * dvdd}
vaz_dc   az_dc    0        {az_level * dvdd}
vaz_tr   az       az_dc    pulse(0 {clocked * dvdd} 0 50p 50p 15.95n 32n)
vclk     cmp_clk  0        pulse(0 {clocked * dvdd} 24n 50p 50p 7.95n 32n)
vinn     inn      0        {common}
vstep    step     0        pwl(0 0 2n 40m 32n 40m 34n 1m 64n 1m 66n -40m 96n -40m
+ 98n 1m 128n 1m 130n 40m 160n 40m 162n -1m 192n -1m 194n -40m 224n -40m
+ 226n -1m)
einp     inp      inn      step     0        1

xpre     inp      inn      az       en       outp     outn     vbn  vdda_pre  0  preamp
xcmp     outp     outn     cmp_clk  q        qb       vdda     0        comparator

* ------------------------------------------------------------------------------
* Gain at ap - an across the input range
* ------------------------------------------------------------------------------
* The gain is taken at the amplifier side of the storage capacitors, where a
* decision at operating points is read.

.control
foreach common 0.69 0.88 1.07
  alterparam common = $common
  reset
  dc vstep -2m 2m 1m
  let diff = v(xpre.ap) - v(xpre.an)
  let gain = (diff[4] - diff[0]) / 4m
  let name = floor($common * 100)
  echo "gain_cm$&name = $&gain"
end

* ------------------------------------------------------------------------------
* Gain to the comparator, memory and residual offset in the phases
* ------------------------------------------------------------------------------
* y1..y7 are read 0.2 ns before the comparator clock. The memory is what the
* previous large decision leaves in a small one, referred to the input.

alterparam clocked = 1
foreach common 0.69 0.88 1.07
  alterparam common = $common
  reset
  tran 10p 256n
  let name = floor($common * 100)
  let dy = v(outp) - v(outn)
  let da = v(xpre.ap) - v(xpre.an)
  meas tran y1 find dy at=55.8n
  meas tran y3 find dy at=119.8n
  meas tran y5 find dy at=183.8n
  meas tran y7 find dy at=247.8n
  meas tran a1 find da at=55.8n
  meas tran a5 find da at=183.8n
  let gain_cmp = ((y1 + y3) - (y5 + y7)) / 4m
  let gain_ap = (a1 - a5) / 2m
  let memory = ((y1 - y3) + (y5 - y7)) / 2 / gain_cmp * 1000
  let residual = (y1 + y3 + y5 + y7) / 4 / gain_cmp * 1000
  echo "cmp_gain_cm$&name = $&gain_cmp"
  echo "ap_gain_cm$&name = $&gain_ap"
  echo "memory_mv_cm$&name = $&memory"
  echo "residual_mv_cm$&name = $&residual"
end
alterparam clocked = 0

* ------------------------------------------------------------------------------
* Stored offset and supply current
* ------------------------------------------------------------------------------

alterparam common = 0.88
alterparam az_level = 1
alter vstep dc = 0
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
