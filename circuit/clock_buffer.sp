* ==============================================================================
* clock_buffer.sp  Clock tree for the latch drivers on VDDA
* ==============================================================================

.subckt clock_buffer clk ck ckb vdda vssa

* Input level, outputs shorted
* clk is a DVDD level, so it only reaches NMOS gates. The always-on loads
* start the rising edge of inn and the keepers finish it once ck has fallen.
* The loads set how late the masters open after the falling edge of clk, so
* they are wide enough to give the masters 0.45 ns at slow. They grow with the
* ck level, whose gates they charge.
xnina    inn   clk   vssa  vssa  sg13_lv_nmos  w=9u    l=0.13u ; pulls inn low at DVDD 1.08 against the loads, 3.6 times their width
xninb    inn   clk   vssa  vssa  sg13_lv_nmos  w=9u    l=0.13u
xploada  inn   vssa  vdda  vdda  sg13_lv_pmos  w=2.5u  l=0.13u ; always on, over 71 uA/um at slow (tables/gmid_slow.csv)
xploadb  inn   vssa  vdda  vdda  sg13_lv_pmos  w=2.5u  l=0.13u
xpkeepa  inn   ck    vdda  vdda  sg13_lv_pmos  w=2u    l=0.13u ; keeper, off while ck is high
xpkeepb  inn   ck    vdda  vdda  sg13_lv_pmos  w=2u    l=0.13u

* ck level, outputs shorted
xncka    ck    inn   vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u ; four of 6u/12u into 360 fF (slave gates, ckb level, wire), about 66 ps at slow (tables/delay_slow.csv)
xpcka    ck    inn   vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckb    ck    inn   vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckb    ck    inn   vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckc    ck    inn   vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckc    ck    inn   vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckd    ck    inn   vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckd    ck    inn   vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u

* ckb level, outputs shorted
* ckb is taken from ck, so the masters close after the slaves open and open
* after the slaves close. The overlap at the rising edge is covered by the
* hold margin of the DVDD launch.
xnckba   ckb   ck    vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u ; four of 6u/12u into 300 fF (foot and slave gates, wire), about 60 ps at slow (tables/delay_slow.csv)
xpckba   ckb   ck    vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckbb   ckb   ck    vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckbb   ckb   ck    vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckbc   ckb   ck    vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckbc   ckb   ck    vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u
xnckbd   ckb   ck    vssa  vssa  sg13_lv_nmos  w=6u    l=0.13u
xpckbd   ckb   ck    vdda  vdda  sg13_lv_pmos  w=12u   l=0.13u

* Estimated wire load of each phase across 20 drivers
cwireck  ck    vssa  40f
cwireckb ckb   vssa  40f

.ends clock_buffer
