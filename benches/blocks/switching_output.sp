* switching_output.sp  Analog core switching codes 0, 15, 240 and 255

.param ripple_vdda=0
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vvdda    vdda  0  {vdd}
vvdvdd   dvdd  0  {dvdd}
iiref    0     iref 10u
riref    iref  0  100meg
ciref    iref  0  1p

* ------------------------------------------------------------------------------
* Clock and retiming flops on DVDD
* ------------------------------------------------------------------------------
* Code n reaches the flops at n ns and is captured at n + 0.5 ns, so the
* drivers switch it at n + 1.5 ns and it is held until n + 2.5 ns. The codes
* are 0 0 0 0 255 255 0 0 240 240 15 15 255 0 240 15 0: the unary cells
* follow u and the binary cells follow b.
vclock   clock_source 0 pulse(0 {dvdd} 0.5n 50p 50p 0.45n 1n)
rclock   clock_source clock_drive 100
xclkbuf  clk   clock_drive dvdd 0 sg13g2_buf_8
vrstn    rstn  0 pwl(0 0 0.3n 0 0.35n {dvdd})
vunary   usrc  0 pwl(0 0 4.000n 0 4.050n {dvdd} 6.000n {dvdd} 6.050n 0 8.000n 0 8.050n {dvdd}
+ 10.000n {dvdd} 10.050n 0 12.000n 0 12.050n {dvdd} 13.000n {dvdd} 13.050n 0 14.000n 0 14.050n {dvdd}
+ 15.000n {dvdd} 15.050n 0)
vbinary  bsrc  0 pwl(0 0 4.000n 0 4.050n {dvdd} 6.000n {dvdd} 6.050n 0 10.000n 0 10.050n {dvdd}
+ 13.000n {dvdd} 13.050n 0 15.000n 0 15.050n {dvdd} 16.000n {dvdd} 16.050n 0)
runary   usrc  uin 100
rbinary  bsrc  bin 100
xbufu    ubuf  uin dvdd 0 sg13g2_buf_2
xbufb    bbuf  bin dvdd 0 sg13g2_buf_2
xflopu   u ub  clk ubuf rstn dvdd 0 sg13g2_dfrbp_2
xflopb   b bb  clk bbuf rstn dvdd 0 sg13g2_dfrbp_2
cwireu   u     0 60f  ; estimated wire load, 15 driver inputs
cwireub  ub    0 60f
cwireb   b     0 16f  ; estimated wire load, 4 driver inputs
cwirebb  bb    0 16f

* ------------------------------------------------------------------------------
* Switching path and cell array, trim code 16
* ------------------------------------------------------------------------------
* vl is a bench node here, so the second run can hold it at the first run's
* mean through rforce and show what its movement does to the output.
.param rforce=1t vl_level=0.4
xbias    iref vbn vbc vdda 0     bias
xrail    vl vbn vdda 0           driver_rail
xclock   clk ck ckb vdda 0       clock_buffer
vforce   vl_source 0 {vl_level}
rforce   vl_source vl {rforce}
xdriver0   u    ub   ck ckb 0 swp0   swn0   cal0   vl vdda 0 latch_driver
xdriver1   u    ub   ck ckb 0 swp1   swn1   cal1   vl vdda 0 latch_driver
xdriver2   u    ub   ck ckb 0 swp2   swn2   cal2   vl vdda 0 latch_driver
xdriver3   u    ub   ck ckb 0 swp3   swn3   cal3   vl vdda 0 latch_driver
xdriver4   u    ub   ck ckb 0 swp4   swn4   cal4   vl vdda 0 latch_driver
xdriver5   u    ub   ck ckb 0 swp5   swn5   cal5   vl vdda 0 latch_driver
xdriver6   u    ub   ck ckb 0 swp6   swn6   cal6   vl vdda 0 latch_driver
xdriver7   u    ub   ck ckb 0 swp7   swn7   cal7   vl vdda 0 latch_driver
xdriver8   u    ub   ck ckb 0 swp8   swn8   cal8   vl vdda 0 latch_driver
xdriver9   u    ub   ck ckb 0 swp9   swn9   cal9   vl vdda 0 latch_driver
xdriver10  u    ub   ck ckb 0 swp10  swn10  cal10  vl vdda 0 latch_driver
xdriver11  u    ub   ck ckb 0 swp11  swn11  cal11  vl vdda 0 latch_driver
xdriver12  u    ub   ck ckb 0 swp12  swn12  cal12  vl vdda 0 latch_driver
xdriver13  u    ub   ck ckb 0 swp13  swn13  cal13  vl vdda 0 latch_driver
xdriver14  u    ub   ck ckb 0 swp14  swn14  cal14  vl vdda 0 latch_driver
xdriver15  b    bb   ck ckb 0 bswp0 bswn0 bcal0  vl vdda 0 latch_driver_binary
xdriver16  b    bb   ck ckb 0 bswp1 bswn1 bcal1  vl vdda 0 latch_driver_binary
xdriver17  b    bb   ck ckb 0 bswp2 bswn2 bcal2  vl vdda 0 latch_driver_binary
xdriver18  b    bb   ck ckb 0 bswp3 bswn3 bcal3  vl vdda 0 latch_driver_binary
xdriver19  0    vdda ck ckb 0 dswp  dswn  dcal  vl vdda 0 latch_driver
vtrim    trim_high 0 {dvdd}
xarray   outp outn sense_a sense_b
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14
+ bswp0 bswp1 bswp2 bswp3 bswn0 bswn1 bswn2 bswn3 bcal0 bcal1 bcal2 bcal3 0 0
+ 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0
+ 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high
+ vbn vbc vdda 0 cell_array
xload    outp outn vdda          output_load
xsense   sense_a sense_b vdda    sense
cpadp    outp  0  0.5p
cpadn    outn  0  0.5p
bdiff    diff  0  v=v(outn)-v(outp)

.control
* ------------------------------------------------------------------------------
* Rail as designed, then vl held at its mean
* ------------------------------------------------------------------------------
* Codes 3 to 16 are read at n + 2.6 ns, the clk pin edge that switches the
* next code. Codes 3, 5, 7, 9 and 11 are held while the masters take another.
let first = 3
let count = 14
let free = vector(14)
let held = vector(14)
tran 20p 18.6n
meas tran vl_mean avg v(vl) from=4n to=18.6n
meas tran vl_top max v(vl) from=4n to=18.6n
meas tran vl_bottom min v(vl) from=4n to=18.6n
let vl_pp_mv = (vl_top - vl_bottom)*1e3
echo "vl_mean = $&vl_mean"
echo "vl_pp_mv = $&vl_pp_mv"
let k = 0
while k < count
  let at = (first + k + 2.6)*1e-9
  meas tran level find v(diff) at=$&at
  let free[k] = level
  let k = k + 1
end
let lsb = (free[2] - free[0])/255
set lsb_value = $&lsb
wrdata switching_output.dat v(outp) v(outn) v(clk) v(vl) v(ck) v(ckb)
+ v(swp0) v(swn0) v(bswp0) v(bswn0)
+ v(xdriver0.s) v(xdriver0.sb) v(xdriver0.m) v(xdriver0.mb) v(u) v(ub)

alterparam rforce = 1m
alterparam vl_level = $&vl_mean
reset
tran 20p 18.6n
let k = 0
while k < count
  let at = (first + k + 2.6)*1e-9
  meas tran level find v(diff) at=$&at
  let held[k] = level
  let k = k + 1
end
let shift = (free - held)/$lsb_value
let shift = shift - mean(shift)
let vl_effect_lsb = vecmax(abs(shift))
let lsb_mv = $lsb_value*1e3
echo "lsb_mv = $&lsb_mv"
echo "vl_effect_lsb = $&vl_effect_lsb"
rusage time
.endc
.end
