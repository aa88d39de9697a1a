* ==============================================================================
* latch_driver.sp  Master-slave switch driver on VDDA
* ==============================================================================

.subckt latch_driver d db ck ckb park swp swn cal vl vdda vssa

* Master, transparent while ck is low
* d and db are DVDD levels, so the write stacks must win against the
* cross-coupled pair with DVDD at 1.08 V and VDDA at 1.32 V.
xmd      mb    d     mfoot vssa  sg13_lv_nmos  w=1u    l=0.13u ; 27 uA/um at Vgs 0.71 V, slow (tables/gmid_slow.csv)
xmdb     m     db    mfoot vssa  sg13_lv_nmos  w=1u    l=0.13u
xmfoot   mfoot ckb   vssa  vssa  sg13_lv_nmos  w=1.5u  l=0.13u ; small, it loads ckb in 20 drivers
xmpm     m     mb    vdda  vdda  sg13_lv_pmos  w=0.3u  l=0.13u ; weak, so the stack wins by about 3:1
xmnm     m     mb    vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u ; holds only
xmpmb    mb    m     vdda  vdda  sg13_lv_pmos  w=0.3u  l=0.13u
xmnmb    mb    m     vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u

* Slave, transparent while ck is high
xsm      sb    m     sfoot vssa  sg13_lv_nmos  w=4u    l=0.13u ; pulls sb and the output gates below VDDA less Vtp in 90 ps at slow
xsmb     s     mb    sfoot vssa  sg13_lv_nmos  w=4u    l=0.13u
xsfoot   sfoot ck    vssa  vssa  sg13_lv_nmos  w=4u    l=0.13u ; sets the clock-to-output delay
xspq     s     sb    vdda  vdda  sg13_lv_pmos  w=0.6u  l=0.13u ; holds only, 36 uA/um at slow against 85 for the stack (tables/gmid_slow.csv)
xsnq     s     sb    vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u
xspqb    sb    s     vdda  vdda  sg13_lv_pmos  w=0.6u  l=0.13u
xsnqb    sb    s     vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u

* Output stage
* Each output is an inverter from vh to vl driven by the slave node, with a
* PMOS beside the NMOS pull-down. The PMOS takes the gate down fast while it
* is high, where the NMOS has only VDDA less vl of drive (0.66 V at slow), and
* the NMOS finishes the edge at vl, below the PMOS threshold. Both return to
* vl, so the low level never drifts below it.
xpup     swp   sb    vh    vdda  sg13_lv_pmos  w=2.5u  l=0.13u ; over 71 uA/um at slow (tables/gmid_slow.csv), 25 fF load
xpdownn  swp   sb    vl    vssa  sg13_lv_nmos  w=2u    l=0.13u ; weaker than the pull-up, raises the crossing
xpdownp  swp   s     vl    vdda  sg13_lv_pmos  w=1.5u  l=0.13u
xnup     swn   s     vh    vdda  sg13_lv_pmos  w=2.5u  l=0.13u
xndownn  swn   s     vl    vssa  sg13_lv_nmos  w=2u    l=0.13u
xndownp  swn   sb    vl    vdda  sg13_lv_pmos  w=1.5u  l=0.13u
xhead    vh    cal   vdda  vdda  sg13_lv_pmos  w=6u    l=0.13u ; shared, one output rises at a time

* Park
* park is a DVDD level. The ratioed stage lets it reach only an NMOS gate and
* draws current only while the cell is parked.
xparkp   swp   park  vl    vssa  sg13_lv_nmos  w=2u    l=0.13u ; about 3 ns to vl at slow, where Vgs is only 0.65 V
xparkn   swn   park  vl    vssa  sg13_lv_nmos  w=2u    l=0.13u
xparkin  parkb park  vssa  vssa  sg13_lv_nmos  w=1u    l=0.13u ; holds parkb below 0.1 V at DVDD 1.08
xparkld  parkb vssa  vdda  vdda  sg13_lv_pmos  w=0.15u l=1u    ; weak load, a few uA while parked
xcaln    cal   parkb vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u ; cal switch gate, about 15 fF
xcalp    cal   parkb vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u

.ends latch_driver
