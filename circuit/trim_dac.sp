* ==============================================================================
* trim_dac.sp  Five-bit gate-switched trim source
* ==============================================================================

.subckt trim_dac tail t0 t1 t2 t3 t4 vbn vdda vssa
xbit0  tail  t0  vbn  vdda  vssa  trim_bit  fingers=1
xbit1  tail  t1  vbn  vdda  vssa  trim_bit  fingers=2
xbit2  tail  t2  vbn  vdda  vssa  trim_bit  fingers=4
xbit3  tail  t3  vbn  vdda  vssa  trim_bit  fingers=8
xbit4  tail  t4  vbn  vdda  vssa  trim_bit  fingers=16
.ends trim_dac

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
* Bits are scaled by finger count at a fixed 1.25 um finger. The PSP model
* gives single-finger devices of other widths up to 25% more current per um.
.subckt trim_bit tail t vbn vdda vssa fingers=1
xsource  tail  gate  vssa  vssa  sg13_lv_nmos  w={1.25u*fingers}  l=4u  ng={fingers}  ; one unit finger, sigma 2.0% per 1.25 uA at typical
xpass    vbn   t     gate  vssa  sg13_lv_nmos  w=0.3u   l=0.13u  ; shortest L has the highest Vt hot, least leakage from vbn
xclamp   gate  tb    vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u
xinvn    tb    t     vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u
* t is a DVDD level, so the complement is made with a ratioed NMOS inverter
* and no PMOS ever sees t at its gate. The pull-up draws 0.85 uA at fast
* while its bit is set.
xinvp    tb    vssa  vdda  vdda  sg13_lv_pmos  w=0.15u  l=8u
.ends trim_bit
