* ==============================================================================
* latch_driver.sp  Master-slave switch driver on VDDA
* ==============================================================================

.subckt latch_driver d db ck ckb park swp swn cal vl vdda vssa

* Master, transparent while ck is low
* d and db are DVDD levels, so the write stacks must win against the
* cross-coupled pair with DVDD at 1.08 V and VDDA at 1.32 V.
xmd      mb    d     mfoot vssa  sg13_lv_nmos  w=1.6u  l=0.13u ; 27 uA/um at Vgs 0.71 V, slow (tables/gmid_slow.csv)
xmdb     m     db    mfoot vssa  sg13_lv_nmos  w=1.6u  l=0.13u
xmfoot   mfoot ckb   vssa  vssa  sg13_lv_nmos  w=2.4u  l=0.13u ; small, it loads ckb in 20 drivers
xmpm     m     mb    vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u ; weak, so the stack wins by about 3:1
xmnm     m     mb    vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u ; holds only
xmpmb    mb    m     vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xmnmb    mb    m     vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u

* Master buffers
* The keepers raise the master's high node slowly, so the slave is driven
* through small inverters that load m and mb lightly. Their threshold is set
* low, so they turn on the slow rising edge early.
xbmp     mo    m     vdda  vdda  sg13_lv_pmos  w=1.2u  l=0.13u ; 0.5/1 um stage takes 79 ps into 10 fF at slow (tables/delay_slow.csv)
xbmn     mo    m     vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u
xbmbp    mbo   mb    vdda  vdda  sg13_lv_pmos  w=1.2u  l=0.13u
xbmbn    mbo   mb    vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u

* Slave, transparent while ck is high
* The clocked devices sit next to sb and s, so the off devices keep the master
* nodes away from the held nodes while the masters take the next code.
xsck     sb    ck    sx    vssa  sg13_lv_nmos  w=4u    l=0.13u ; two in series, 85 uA/um each at slow (tables/gmid_slow.csv)
xsm      sx    mbo   vssa  vssa  sg13_lv_nmos  w=4u    l=0.13u
xsckb    s     ck    sxb   vssa  sg13_lv_nmos  w=4u    l=0.13u
xsmb     sxb   mo    vssa  vssa  sg13_lv_nmos  w=4u    l=0.13u
xspck    sb    ckb   spx   vdda  sg13_lv_pmos  w=4u    l=0.13u ; drives the rising node, so the keepers stay weak
xspm     spx   mbo   vdda  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspckb   s     ckb   spxb  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspmb    spxb  mo    vdda  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspq     s     sb    vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u ; holds against clock feedthrough, an eighth of the stack, and fights the falling node briefly
xsnq     s     sb    vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xspqb    sb    s     vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xsnqb    sb    s     vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u

* Output stage
* Each output is an inverter from vh to vl. Its gates are the slave nodes
* buffered twice, because the clock kick on the held s and sb (50 to 90 mV)
* passes only weakly through two inverters. The pull-down gate follows the
* slave node that rises one clock level after the other falls, so each
* falling gate starts late and the crossing is raised.
* A PMOS to vssa, turned on one inverter later, takes most of the edge's
* charge away from vl. It stops near its threshold above vssa, and the NMOS
* finishes the edge at vl.
* The common-source node of the cell follows the rising gate, so the head and
* the pull-ups are sized for the rising gate to reach VDDA before the falling
* gate crosses. A slow finish dips the node and the output overshoots. The
* last part of the rise follows vh back up, so the head is wide. Its gate is
* static, so its width costs no charge a code change.
xpup     swp   sbb   vh    vdda  sg13_lv_pmos  w=12u   l=0.13u ; 104 uA/um at Vgs 1.08 V, slow (tables/mos_slow.csv), 45 fF load, up before the falling gate crosses
xpdownn  swp   sbb   vl    vssa  sg13_lv_nmos  w=3u    l=0.26u ; 12 uA/um at Vgs 0.56 V against 3 at L 0.13u, slow (tables/mos_slow.csv), only the tail below 0.65 V
xpdownp  swp   sbbd  vssa  vdda  sg13_lv_pmos  w=4.5u  l=0.13u ; 104 uA/um at the start of the edge, stops near its 0.52 V threshold, slow (tables/mos_slow.csv)
xnup     swn   sbuf  vh    vdda  sg13_lv_pmos  w=12u   l=0.13u
xndownn  swn   sbuf  vl    vssa  sg13_lv_nmos  w=3u    l=0.26u
xndownp  swn   sbufd vssa  vdda  sg13_lv_pmos  w=4.5u  l=0.13u
xhead    vh    cal   vdda  vdda  sg13_lv_pmos  w=60u   l=0.13u ; shared, one output rises at a time, vh droops under 60 mV at slow

* Output stage buffers
* With the stage on s and sb directly, the on switch gate moved by about 4 mV
* after every clock edge, and by 0.04 mV with these buffers (typical).
* A code change charges one node of every stage on each side, so each buffer
* is sized to the gates it drives and no larger.
xsdp     sd    s     vdda  vdda  sg13_lv_pmos  w=2.5u  l=0.13u ; about four times 0.5/1 um, 52 ps into 16 fF at slow (tables/delay_slow.csv)
xsdn     sd    s     vssa  vssa  sg13_lv_nmos  w=2.5u  l=0.13u ; starts the falling gate, which follows the late slave node
xsbdp    sbd   sb    vdda  vdda  sg13_lv_pmos  w=2.5u  l=0.13u
xsbdn    sbd   sb    vssa  vssa  sg13_lv_nmos  w=2.5u  l=0.13u
xsbufp   sbuf  sd    vdda  vdda  sg13_lv_pmos  w=7u    l=0.13u ; seven times 0.5/1 um up, about 50 ps into 35 fF at slow (tables/delay_slow.csv)
xsbufn   sbuf  sd    vssa  vssa  sg13_lv_nmos  w=2.8u  l=0.13u
xsbbp    sbb   sbd   vdda  vdda  sg13_lv_pmos  w=7u    l=0.13u
xsbbn    sbb   sbd   vssa  vssa  sg13_lv_nmos  w=2.8u  l=0.13u
xsbufdp  sbufd sbuf  vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u
xsbufdn  sbufd sbuf  vssa  vssa  sg13_lv_nmos  w=3u    l=0.13u ; six times 0.5 um, about 35 ps into 10 fF at slow (tables/delay_slow.csv)
xsbbdp   sbbd  sbb   vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u
xsbbdn   sbbd  sbb   vssa  vssa  sg13_lv_nmos  w=3u    l=0.13u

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
