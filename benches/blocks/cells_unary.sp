cells_unary unary cell current, trim range, margins, steering and cal path
* ==============================================================================
* cells_unary.sp  Unary cell block testbench
* ==============================================================================

.include ../../circuit/unary_cell.sp
.include ../../circuit/trim_dac.sp
.include ../../circuit/binary_cell.sp
.include ../../circuit/spare_cell.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
.param vl=0.45 vlowest={vdd-0.14} vsenselow=0.69
vdda    vdda   0  {vdd}
vdvdd   dhigh  0  {dvdd}
vlow    rail   0  {vl}
iref    vdda   iref  10u
xbias   iref  vbn  vbc  vdda  0  bias

* ------------------------------------------------------------------------------
* Trim reference, binary cells and spare unit
* ------------------------------------------------------------------------------
vref    refout  0  {vlowest}
vrefn   refn    0  {vdd}
xref1   refout refn refn vdda rail 0 vbn vbc vdda 0 binary_cell1
xref2   refout refn refn vdda rail 0 vbn vbc vdda 0 binary_cell2
xref4   refout refn refn vdda rail 0 vbn vbc vdda 0 binary_cell4
xref8   refout refn refn vdda rail 0 vbn vbc vdda 0 binary_cell8
xrefs   refout dhigh 0 vbn vbc vdda 0 spare_cell

* ------------------------------------------------------------------------------
* Cells at trim codes 0, 16 and 31 steered to outp
* ------------------------------------------------------------------------------
* outp is held at its lowest data-mode level, 2.55 mA x 55 ohm below VDDA.
vout0   out0   0  {vlowest}
vout16  out16  0  {vlowest}
vout31  out31  0  {vlowest}
voutn   outn   0  {vdd}
vsense  sense  0  {vdd}
xcode0  out0  outn sense vdda rail 0 0     0     0     0     0     vbn vbc vdda 0 unary_cell
xcode16 out16 outn sense vdda rail 0 0     0     0     0     dhigh vbn vbc vdda 0 unary_cell
xcode31 out31 outn sense vdda rail 0 dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell

* ------------------------------------------------------------------------------
* Cells at the edges of the trim range
* ------------------------------------------------------------------------------
* The main source of xlow is scaled down until code 31 meets the reference,
* and that of xhigh up until code 0 does.
vedgelow  lowout   0  {vlowest}
vedgehigh highout  0  {vlowest}
xlow    lowout  outn sense vdda rail 0 dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell
xhigh   highout outn sense vdda rail 0 0     0     0     0     0     vbn vbc vdda 0 unary_cell

* ------------------------------------------------------------------------------
* Steering to outn, switch gates driven on their own sources
* ------------------------------------------------------------------------------
vsteerp steerp 0  {vlowest}
vsteern steern 0  {vlowest}
vgatep  gatep  0  {vl}  ac 0
vgaten  gaten  0  {vdd} ac 0
xsteer  steerp steern sense gatep gaten 0 0 0 0 0 dhigh vbn vbc vdda 0 unary_cell

* ------------------------------------------------------------------------------
* Cal path, code 31
* ------------------------------------------------------------------------------
* xcal drives a 2 kohm sense resistor, xcallow holds sense_a at its lowest level.
vcalp   calp  0  {vdd}
xcalres vdda  sensea  0  rppd  w=2u  l=15u
xcal    calp calp sensea rail rail vdda dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell
vsenselow senselow 0 {vsenselow}
xcallow calp calp senselow rail rail vdda dhigh dhigh dhigh dhigh dhigh vbn vbc vdda 0 unary_cell

.control
op
let ref_ua = -i(vref)*1e6
let i_code0_ua  = -i(vout0)*1e6
let i_code16_ua = -i(vout16)*1e6
let i_code31_ua = -i(vout31)*1e6
let trim_step_ua = (i_code31_ua - i_code0_ua)/31
let trim_off_leak_na = 1e3*i_code0_ua - 14e9*@n.xcode0.xunit0.nsg13_lv_nmos[ids]
print ref_ua i_code0_ua i_code16_ua i_code31_ua trim_step_ua trim_off_leak_na

* headroom margins over Vdsat, code 31 at the lowest output and sense levels
let margin_unit_mv        = 1000*(v(xcode31.tail) - @n.xcode31.xunit0.nsg13_lv_nmos[vdss])
let margin_trim_mv        = 1000*(v(xcode31.tail) - @n.xcode31.xtrim.xbit4.xsource.nsg13_lv_nmos[vdss])
let margin_cascode_mv     = 1000*(v(xcode31.cs) - v(xcode31.tail) - @n.xcode31.xcas.nsg13_lv_nmos[vdss])
let margin_cascode_cal_mv = 1000*(v(xcallow.cs) - v(xcallow.tail) - @n.xcallow.xcas.nsg13_lv_nmos[vdss])
let margin_bias_mv        = 1000*(v(vbn) - v(xbias.node) - @n.xbias.xcas.nsg13_lv_nmos[vdss])
let v_tail = v(xcode31.tail)
let v_cs   = v(xcode31.cs)
print margin_unit_mv margin_trim_mv margin_cascode_mv margin_cascode_cal_mv margin_bias_mv v_tail v_cs

* steering and cal path
let steer_on_ua  = -i(vsteern)*1e6
let steer_off_na = -i(vsteerp)*1e9
let cal_ua = @n.xcal.xcal.nsg13_lv_nmos[ids]*1e6
let cal_leak_na = -(i(vcalp))*1e9
let v_sense_a = v(sensea)
print steer_on_ua steer_off_na cal_ua cal_leak_na v_sense_a

* output resistance at dc, from a 140 mV step of the code-16 output
let ia = i(vout16)
let vtop = v(vdda)
let vlowest = v(out16)
alter vout16 dc = $&vtop
op
let rout_mohm = 1e-6*0.14/abs(i(vout16) - op1.ia)
print rout_mohm
alter vout16 dc = $&op1.vlowest

* trim range, solved by Newton steps on the main source scale
set refua = $&op1.ref_ua
set scale_low = 0.866
set scale_high = 1.143
repeat 4
  alter @n.xlow.xunit0.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit1.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit2.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit3.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit4.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit5.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit6.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit7.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit8.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit9.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit10.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit11.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit12.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xlow.xunit13.nsg13_lv_nmos[mult]  = $scale_low
  alter @n.xhigh.xunit0.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit1.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit2.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit3.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit4.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit5.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit6.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit7.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit8.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit9.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit10.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit11.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit12.nsg13_lv_nmos[mult] = $scale_high
  alter @n.xhigh.xunit13.nsg13_lv_nmos[mult] = $scale_high
  op
  let scale_low  = $scale_low*(1 - (-1e6*i(vedgelow) - $refua)/(14e6*@n.xlow.xunit0.nsg13_lv_nmos[ids]))
  let scale_high = $scale_high*(1 - (-1e6*i(vedgehigh) - $refua)/(14e6*@n.xhigh.xunit0.nsg13_lv_nmos[ids]))
  set scale_low = $&scale_low
  set scale_high = $&scale_high
end
let trim_low_pct  = 100*(1 - $scale_low)
let trim_high_pct = 100*($scale_high - 1)
let edge_error_na = 1e9*max(abs(i(vedgelow) - i(vref)), abs(i(vedgehigh) - i(vref)))
print trim_low_pct trim_high_pct edge_error_na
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
