* ==============================================================================
* comparator.sp  PMOS-input StrongARM latch with SR output
* ==============================================================================

.subckt comparator inp inn clk q qb vdda vssa

* The inputs come from offset-storage capacitors clamped to one PMOS diode
* drop below VDDA, so the PMOS pair starts each decision near gm/ID 6.

* ------------------------------------------------------------------------------
* Clock on VDDA
* ------------------------------------------------------------------------------
* clk is a DVDD level and drives one NMOS gate. The pseudo-NMOS load draws
* current only while clk is high.

xckp     ckx      vssa     vdda     vdda  sg13_lv_pmos  w=0.15u  l=1u      ; weak load, a few uA
xckn     ckx      clk      vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u
xck1p    ck       ckx      vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xck1n    ck       ckx      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xck2p    ckb      ck       vdda     vdda  sg13_lv_pmos  w=2u     l=0.13u
xck2n    ckb      ck       vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* ckb low evaluates, ckb high resets every internal node to vssa. With inp above
* inn the inn side conducts more and o2 rises.

xtail    tail     ckb      vdda     vdda  sg13_lv_pmos  w=4u     l=0.13u
xin1     p1       inp      tail     vdda  sg13_lv_pmos  w=16u    l=1u    ng=4  ; 16 um2 sets the offset
xin2     p2       inn      tail     vdda  sg13_lv_pmos  w=16u    l=1u    ng=4
xlp1     o1       o2       p1       vdda  sg13_lv_pmos  w=2u     l=0.13u
xlp2     o2       o1       p2       vdda  sg13_lv_pmos  w=2u     l=0.13u
xln1     o1       o2       vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u
xln2     o2       o1       vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u

xrp1     p1       ckb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xrp2     p2       ckb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xro1     o1       ckb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xro2     o2       ckb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

* ------------------------------------------------------------------------------
* Output buffers and NAND set-reset latch
* ------------------------------------------------------------------------------
* o1 and o2 drive equal inverters, never the latch itself. A set-reset latch on
* o1 and o2 loads them through gates whose drains sit at the held state, which
* favoured the previous decision by about 1.5 mV.

xb1p     o1b      o1       vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xb1n     o1b      o1       vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xb2p     o2b      o2       vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xb2n     o2b      o2       vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

xqp1     q        o2b      vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xqp2     q        qb       vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xqn1     q        o2b      qs       vssa  sg13_lv_nmos  w=1u     l=0.13u
xqn2     qs       qb       vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u

xqbp1    qb       o1b      vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xqbp2    qb       q        vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xqbn1    qb       o1b      qbs      vssa  sg13_lv_nmos  w=1u     l=0.13u
xqbn2    qbs      q        vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u

.ends comparator
