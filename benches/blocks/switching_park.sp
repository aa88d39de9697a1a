* switching_park.sp  Park with the clock stopped high and low

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdda    vdda  0  {vdd}
vvdvdd   dvdd  0  {dvdd}
iiref    vdda  iref 10u
xbias    iref  vbn vbc vdda 0 bias
xrail    vl    vbn vdda 0 driver_rail

* ------------------------------------------------------------------------------
* Clocks on DVDD, one stops high at 3.5 ns and one stops low at 4 ns
* ------------------------------------------------------------------------------
vclkhi   hisrc 0 pwl(0 0 0.5n 0 0.55n {dvdd} 1n {dvdd} 1.05n 0 1.5n 0 1.55n {dvdd}
+                    2n {dvdd} 2.05n 0 2.5n 0 2.55n {dvdd})
vclklo   losrc 0 pwl(0 0 0.5n 0 0.55n {dvdd} 1n {dvdd} 1.05n 0 1.5n 0 1.55n {dvdd}
+                    2n {dvdd} 2.05n 0 2.5n 0 2.55n {dvdd} 3n {dvdd} 3.05n 0)
rclkhi   hisrc hiin 1k
rclklo   losrc loin 1k
xbufhi   clkhi hiin dvdd 0 sg13g2_buf_4
xbuflo   clklo loin dvdd 0 sg13g2_buf_4
xclockhi clkhi ckhi ckbhi vdda 0 clock_buffer
xclocklo clklo cklo ckblo vdda 0 clock_buffer

* ------------------------------------------------------------------------------
* Static data and park on DVDD
* ------------------------------------------------------------------------------
vone     onesrc 0 {dvdd}
vzero    zerosrc 0 0
xinvone  oneb  onesrc  dvdd 0 sg13g2_inv_1
xinvzero zerob zerosrc dvdd 0 sg13g2_inv_1
vpark    parksrc 0 pwl(0 0 4.5n 0 4.55n {dvdd})
rpark    parksrc park 1k

* ------------------------------------------------------------------------------
* Four drivers, each with a unary cell
* ------------------------------------------------------------------------------
.subckt parked_cell d db ck ckb park outp outn sense swp swn cal vl vbn vbc vdda vssa
xdriver  d db ck ckb park swp swn cal vl vdda vssa latch_driver
xcell    outp outn sense swp swn cal vssa vssa vssa vssa vdda vbn vbc vdda vssa unary_cell
cwiresw  swp   vssa 5f  ; estimated wire load, 30 um
cwiresn  swn   vssa 5f  ; estimated wire load, 30 um
.ends parked_cell

xhione   onesrc  oneb    ckhi ckbhi park outp_hione outn_hione sense_hione swp_hione swn_hione cal_hione vl vbn vbc vdda 0 parked_cell
vioutp_hione vdda outp_hione 0
vioutn_hione vdda outn_hione 0
visense_hione vdda sense_hione 0
xhizero  zerosrc zerob   ckhi ckbhi park outp_hizero outn_hizero sense_hizero swp_hizero swn_hizero cal_hizero vl vbn vbc vdda 0 parked_cell
vioutp_hizero vdda outp_hizero 0
vioutn_hizero vdda outn_hizero 0
visense_hizero vdda sense_hizero 0
xloone   onesrc  oneb    cklo ckblo park outp_loone outn_loone sense_loone swp_loone swn_loone cal_loone vl vbn vbc vdda 0 parked_cell
vioutp_loone vdda outp_loone 0
vioutn_loone vdda outn_loone 0
visense_loone vdda sense_loone 0
xlozero  zerosrc zerob   cklo ckblo park outp_lozero outn_lozero sense_lozero swp_lozero swn_lozero cal_lozero vl vbn vbc vdda 0 parked_cell
vioutp_lozero vdda outp_lozero 0
vioutn_lozero vdda outn_lozero 0
visense_lozero vdda sense_lozero 0

.control
tran 5p 14n
meas tran before_hione find i(vioutp_hione) at=4.4n
meas tran ioutp_hione avg i(vioutp_hione) from=13n to=14n
meas tran ioutn_hione avg i(vioutn_hione) from=13n to=14n
meas tran sense_hione avg i(visense_hione) from=13n to=14n
meas tran swp_hione find v(swp_hione) at=14n
meas tran swn_hione find v(swn_hione) at=14n
meas tran cal_hione find v(cal_hione) at=14n
let leak_hione_lsb = (ioutp_hione + ioutn_hione)/10e-6
echo "leak_hione_lsb = $&leak_hione_lsb"

meas tran before_hizero find i(vioutp_hizero) at=4.4n
meas tran ioutp_hizero avg i(vioutp_hizero) from=13n to=14n
meas tran ioutn_hizero avg i(vioutn_hizero) from=13n to=14n
meas tran sense_hizero avg i(visense_hizero) from=13n to=14n
meas tran swp_hizero find v(swp_hizero) at=14n
meas tran swn_hizero find v(swn_hizero) at=14n
meas tran cal_hizero find v(cal_hizero) at=14n
let leak_hizero_lsb = (ioutp_hizero + ioutn_hizero)/10e-6
echo "leak_hizero_lsb = $&leak_hizero_lsb"

meas tran before_loone find i(vioutp_loone) at=4.4n
meas tran ioutp_loone avg i(vioutp_loone) from=13n to=14n
meas tran ioutn_loone avg i(vioutn_loone) from=13n to=14n
meas tran sense_loone avg i(visense_loone) from=13n to=14n
meas tran swp_loone find v(swp_loone) at=14n
meas tran swn_loone find v(swn_loone) at=14n
meas tran cal_loone find v(cal_loone) at=14n
let leak_loone_lsb = (ioutp_loone + ioutn_loone)/10e-6
echo "leak_loone_lsb = $&leak_loone_lsb"

meas tran before_lozero find i(vioutp_lozero) at=4.4n
meas tran ioutp_lozero avg i(vioutp_lozero) from=13n to=14n
meas tran ioutn_lozero avg i(vioutn_lozero) from=13n to=14n
meas tran sense_lozero avg i(visense_lozero) from=13n to=14n
meas tran swp_lozero find v(swp_lozero) at=14n
meas tran swn_lozero find v(swn_lozero) at=14n
meas tran cal_lozero find v(cal_lozero) at=14n
let leak_lozero_lsb = (ioutp_lozero + ioutn_lozero)/10e-6
echo "leak_lozero_lsb = $&leak_lozero_lsb"
meas tran vl_park find v(vl) at=14n
.endc
.end
