cells_unary unary cell current, trim range, margins, steering and cal path
* ==============================================================================
* cells_unary.sp  Unary cell block testbench
* ==============================================================================

.include ../../circuit/unary_cell.sp
.include ../../circuit/trim_dac.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
.param vl=0.45 vlowest={vdd-0.14}
vdda    vdda  0  {vdd}
vdvdd   dhigh  0  {dvdd}
vlow    rail    0  {vl}
iref    vdda  iref  10u
xbias   iref  vbn  vbc  vdda  0  bias

* ------------------------------------------------------------------------------
* Cells at trim codes 0, 16 and 31 steered to outp
* ------------------------------------------------------------------------------
* outp is held at its lowest data-mode level, 2.55 mA x 55 ohm below VDDA.
vout0   out0   0  {vlowest}
vout16  out16  0  {vlowest}
vout31  out31  0  {vlowest}
voutn   outn   0  {vdd}
vsense  sense  0  {vdd}
xcode0  out0  outn sense vdda rail 0 0    0    0    0    0    vbn vbc vdda 0 unary_cell
xcode16 out16 outn sense vdda rail 0 0    0    0    0    dhigh vbn vbc vdda 0 unary_cell
xcode31 out31 outn sense vdda rail 0 dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell

* ------------------------------------------------------------------------------
* Steering to outn, switch gates driven on their own sources
* ------------------------------------------------------------------------------
vsteerp steerp 0  {vlowest}
vsteern steern 0  {vlowest}
vgatep  gatep  0  {vl}  ac 0
vgaten  gaten  0  {vdd} ac 0
xsteer  steerp steern sense gatep gaten 0 0 0 0 0 dhigh vbn vbc vdda 0 unary_cell

* ------------------------------------------------------------------------------
* Cal path into a 2 kohm sense resistor, code 31
* ------------------------------------------------------------------------------
vcalp   calp  0  {vdd}
xcalres vdda  sensea  0  rppd  w=2u  l=15u
xcal    calp calp sensea rail rail vdda dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell

.control
op
let i_code0_ua  = -i(vout0)*1e6
let i_code16_ua = -i(vout16)*1e6
let i_code31_ua = -i(vout31)*1e6
let trim_step_ua = (i_code31_ua - i_code0_ua)/31
* range of main source error that the trim still covers, with a target of
* sixteen units as the binary cells and spare cell give it
let trim_low_pct  = 100*((i_code31_ua - i_code0_ua)/i_code0_ua - 2/14)
let trim_high_pct = 100*(2/14)
print i_code0_ua i_code16_ua i_code31_ua trim_step_ua trim_low_pct trim_high_pct

* headroom margins, code 31 at the lowest output level
let margin_unit_mv    = 1000*(v(xcode31.tail) - @n.xcode31.xunit0.nsg13_lv_nmos[vdss])
let margin_trim_mv    = 1000*(v(xcode31.tail) - @n.xcode31.xtrim.xbit4.xsource.nsg13_lv_nmos[vdss])
let margin_cascode_mv = 1000*(v(xcode31.cs) - v(xcode31.tail) - @n.xcode31.xcas.nsg13_lv_nmos[vdss])
let margin_bias_mv    = 1000*(v(vbn) - v(xbias.node) - @n.xbias.xcas.nsg13_lv_nmos[vdss])
let v_tail = v(xcode31.tail)
let v_cs   = v(xcode31.cs)
print margin_unit_mv margin_trim_mv margin_cascode_mv margin_bias_mv v_tail v_cs

* steering and cal path
let steer_on_ua  = -i(vsteern)*1e6
let steer_off_na = -i(vsteerp)*1e9
let cal_ua = @n.xcal.xcal.nsg13_lv_nmos[ids]*1e6
let cal_leak_na = -(i(vcalp))*1e9
let v_sense_a = v(sensea)
let margin_cascode_cal_mv = 1000*(v(xcal.cs) - v(xcal.tail) - @n.xcal.xcas.nsg13_lv_nmos[vdss])
print steer_on_ua steer_off_na cal_ua cal_leak_na v_sense_a margin_cascode_cal_mv

* output resistance at dc, from a 100 mV step of the code-16 output
let ia = i(vout16)
let vtop = v(vdda)
let vlowest = v(out16)
alter vout16 dc = $&vtop
op
let rout_mohm = 1e-6*0.14/abs(i(vout16) - op1.ia)
print rout_mohm
.endc

* ------------------------------------------------------------------------------
* Small signal output impedance and switch gate capacitance
* ------------------------------------------------------------------------------
.control
alter vout16 dc = $&op1.vlowest
alter vsteern ac = 1
ac lin 1 100meg 100meg
let z_out_100mhz_kohm = 1e-3*abs(1/i(vsteern))
print z_out_100mhz_kohm
alter vsteern ac = 0
alter vgaten ac = 1
ac lin 1 100meg 100meg
let cgate_on_ff = 1e15*abs(imag(i(vgaten)))/(2*pi*100e6)
print cgate_on_ff
alter vgaten ac = 0
alter vgatep ac = 1
ac lin 1 100meg 100meg
let cgate_off_ff = 1e15*abs(imag(i(vgatep)))/(2*pi*100e6)
print cgate_off_ff
.endc
.end
