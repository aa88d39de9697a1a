cells_binary binary cells, spare cell and half step
* ==============================================================================
* cells_binary.sp  Binary and spare cell testbench
* ==============================================================================

.include ../../circuit/binary_cell.sp
.include ../../circuit/spare_cell.sp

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
* Binary cells steered to outp
* ------------------------------------------------------------------------------
vout1   out1  0  {vlowest}
vout2   out2  0  {vlowest}
vout4   out4  0  {vlowest}
vout8   out8  0  {vlowest}
voutn   outn  0  {vdd}
vsense  sense 0  {vdd}
xcell1  out1 outn sense vdda rail 0 vbn vbc vdda 0 binary_cell1
xcell2  out2 outn sense vdda rail 0 vbn vbc vdda 0 binary_cell2
xcell4  out4 outn sense vdda rail 0 vbn vbc vdda 0 binary_cell4
xcell8  out8 outn sense vdda rail 0 vbn vbc vdda 0 binary_cell8

* ------------------------------------------------------------------------------
* Binary cal path into a 2 kohm sense resistor and at the lowest sense level
* ------------------------------------------------------------------------------
vcalout calout 0 {vdd}
xcalres vdda  senseb  0  rppd  w=2u  l=15u
xcal8   calout calout senseb rail rail vdda vbn vbc vdda 0 binary_cell8
vsenselow senselow 0 0.69
vcallow calout2 0 {vdd}
xcal8low  calout2 calout2 senselow rail rail vdda vbn vbc vdda 0 binary_cell8

* ------------------------------------------------------------------------------
* Spare cell in its four states
* ------------------------------------------------------------------------------
vboth   both   0  {vdd}
vunit   unit   0  {vdd}
vhalf   half   0  {vdd}
vnone   none   0  {vdd}
xboth   both dhigh dhigh vbn vbc vdda 0 spare_cell
xunit   unit dhigh 0    vbn vbc vdda 0 spare_cell
xhalf   half 0    dhigh vbn vbc vdda 0 spare_cell
xnone   none 0    0    vbn vbc vdda 0 spare_cell

.control
op
let i_b1_ua = -i(vout1)*1e6
let i_b2_ua = -i(vout2)*1e6
let i_b4_ua = -i(vout4)*1e6
let i_b8_ua = -i(vout8)*1e6
let ratio_b2 = i_b2_ua/i_b1_ua
let ratio_b4 = i_b4_ua/i_b1_ua
let ratio_b8 = i_b8_ua/i_b1_ua
print i_b1_ua i_b2_ua i_b4_ua i_b8_ua ratio_b2 ratio_b4 ratio_b8
let cal_b8_ua = @n.xcal8.xcal.nsg13_lv_nmos[ids]*1e6
let cal_b8_leak_na = -i(vcalout)*1e9
let v_sense_b = v(senseb)
let margin_cascode_b8_mv = 1000*(v(xcell8.cs) - v(xcell8.tail) - @n.xcell8.xcas.nsg13_lv_nmos[vdss])
let margin_cascode_cal_b8_mv = 1000*(v(xcal8low.cs) - v(xcal8low.tail) - @n.xcal8low.xcas.nsg13_lv_nmos[vdss])
print cal_b8_ua cal_b8_leak_na v_sense_b margin_cascode_b8_mv margin_cascode_cal_b8_mv
let spare_both_ua = -i(vboth)*1e6
let spare_unit_ua = -i(vunit)*1e6
let spare_half_ua = -i(vhalf)*1e6
let spare_off_na  = -i(vnone)*1e9
let half_ratio = spare_half_ua/spare_unit_ua
print spare_both_ua spare_unit_ua spare_half_ua spare_off_na half_ratio
.endc
.end
