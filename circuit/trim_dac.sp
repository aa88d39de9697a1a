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
* Bits are scaled by finger count at the unit's own 1.75 um finger. The PSP
* model gives single-finger devices of other widths up to 25% more current per um.
.subckt trim_bit tail t vbn vdda vssa fingers=1
xsource  tail  gate  vssa  vssa  sg13_lv_nmos  w={1.75u*fingers}  l=5.6u  ng={fingers}  ; one unit finger, sigma 1.7% per 1.25 uA at slow
* t is a DVDD level and the pass source sits at vbn, so the pass has only
* about 0.1 V of overdrive at slow. One pass finger per source finger settles
* every bit's gate to 0.1 mV of vbn in 20 ns at slow. L stays at the minimum,
* whose Vt is highest hot, for the least leakage from vbn.
xpass    vbn   t     gate  vssa  sg13_lv_nmos  w={0.3u*fingers}  l=0.13u  ng={fingers}
xclamp   gate  tb    vssa  vssa  sg13_lv_nmos  w={0.3u*fingers}  l=0.13u  ng={fingers}  ; one clamp finger per source finger empties the gate in about 1 ns
xinvn    tb    t     vssa  vssa  sg13_lv_nmos  w=0.3u   l=0.13u
* t is a DVDD level, so the complement is made with a ratioed NMOS inverter
* and no PMOS ever sees t at its gate. The pull-up charges about 10 fF of
* drawn tb wiring, which at L 8 um held the clamp off for 17 ns after t fell.
xinvp    tb    vssa  vdda  vdda  sg13_lv_pmos  w=0.15u  l=2u
.ends trim_bit
