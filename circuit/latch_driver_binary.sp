* ==============================================================================
* latch_driver_binary.sp  Switch driver of the binary cells
* ==============================================================================

* The binary cells' switches are 1 to 8 um wide against the unary cell's 16 um,
* so the buffers, output stage and park devices are the latch driver's at 0.4
* of its width, and a code change charges that much less. The master and slave
* keep the latch driver's sizes: the switch gates carry wiring that does not
* shrink with the cell, and with a half-width slave the binary cells switched
* about 10 ps after the unary cells at slow, which cost 2.6 dB of model SFDR.

.subckt latch_driver_binary d db ck ckb park swp swn cal vl vdda vssa

* Master, transparent while ck is low
xmd      mb    d     mfoot vssa  sg13_lv_nmos  w=1.6u  l=0.13u
xmdb     m     db    mfoot vssa  sg13_lv_nmos  w=1.6u  l=0.13u
xmfoot   mfoot ckb   vssa  vssa  sg13_lv_nmos  w=2.4u  l=0.13u
xmpm     m     mb    vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xmnm     m     mb    vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u
xmpmb    mb    m     vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xmnmb    mb    m     vssa  vssa  sg13_lv_nmos  w=0.3u  l=0.13u

* Master buffers
xbmp     mo    m     vdda  vdda  sg13_lv_pmos  w=1.2u  l=0.13u
xbmn     mo    m     vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u
xbmbp    mbo   mb    vdda  vdda  sg13_lv_pmos  w=1.2u  l=0.13u
xbmbn    mbo   mb    vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u

* Slave, transparent while ck is high
xsck     sb    ck    sx    vssa  sg13_lv_nmos  w=4u    l=0.13u
xsm      sx    mbo   vssa  vssa  sg13_lv_nmos  w=4u    l=0.13u
xsckb    s     ck    sxb   vssa  sg13_lv_nmos  w=4u    l=0.13u
xsmb     sxb   mo    vssa  vssa  sg13_lv_nmos  w=4u    l=0.13u
xspck    sb    ckb   spx   vdda  sg13_lv_pmos  w=4u    l=0.13u
xspm     spx   mbo   vdda  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspckb   s     ckb   spxb  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspmb    spxb  mo    vdda  vdda  sg13_lv_pmos  w=4u    l=0.13u
xspq     s     sb    vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xsnq     s     sb    vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xspqb    sb    s     vdda  vdda  sg13_lv_pmos  w=0.5u  l=0.13u
xsnqb    sb    s     vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u

* Output stage
xpup     swp   sbb   vh    vdda  sg13_lv_pmos  w=4.8u  l=0.13u
xpdownn  swp   sbb   vl    vssa  sg13_lv_nmos  w=1.2u  l=0.26u
xpdownp  swp   sbbd  vssa  vdda  sg13_lv_pmos  w=1.8u  l=0.13u
xnup     swn   sbuf  vh    vdda  sg13_lv_pmos  w=4.8u  l=0.13u
xndownn  swn   sbuf  vl    vssa  sg13_lv_nmos  w=1.2u  l=0.26u
xndownp  swn   sbufd vssa  vdda  sg13_lv_pmos  w=1.8u  l=0.13u
xhead    vh    cal   vdda  vdda  sg13_lv_pmos  w=24u   l=0.13u

* Output stage buffers
xsdp     sd    s     vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u
xsdn     sd    s     vssa  vssa  sg13_lv_nmos  w=1u    l=0.13u
xsbdp    sbd   sb    vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u
xsbdn    sbd   sb    vssa  vssa  sg13_lv_nmos  w=1u    l=0.13u
xsbufp   sbuf  sd    vdda  vdda  sg13_lv_pmos  w=2.8u  l=0.13u
xsbufn   sbuf  sd    vssa  vssa  sg13_lv_nmos  w=1.12u l=0.13u
xsbbp    sbb   sbd   vdda  vdda  sg13_lv_pmos  w=2.8u  l=0.13u
xsbbn    sbb   sbd   vssa  vssa  sg13_lv_nmos  w=1.12u l=0.13u
xsbufdp  sbufd sbuf  vdda  vdda  sg13_lv_pmos  w=0.4u  l=0.13u
xsbufdn  sbufd sbuf  vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u
xsbbdp   sbbd  sbb   vdda  vdda  sg13_lv_pmos  w=0.4u  l=0.13u
xsbbdn   sbbd  sbb   vssa  vssa  sg13_lv_nmos  w=1.2u  l=0.13u

* Park
xparkp   swp   park  vl    vssa  sg13_lv_nmos  w=0.8u  l=0.13u
xparkn   swn   park  vl    vssa  sg13_lv_nmos  w=0.8u  l=0.13u
xparkin  parkb park  vssa  vssa  sg13_lv_nmos  w=1u    l=0.13u
xparkld  parkb vssa  vdda  vdda  sg13_lv_pmos  w=0.15u l=1u
xcaln    cal   parkb vssa  vssa  sg13_lv_nmos  w=0.5u  l=0.13u
xcalp    cal   parkb vdda  vdda  sg13_lv_pmos  w=1u    l=0.13u

.ends latch_driver_binary
