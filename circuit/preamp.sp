* ==============================================================================
* preamp.sp  Auto-zeroed trim preamplifier with output offset storage
* ==============================================================================

.subckt preamp inp inn az en outp outn vbn vdda vssa

* ------------------------------------------------------------------------------
* Control levels on VDDA
* ------------------------------------------------------------------------------
* az and en are DVDD levels and reach only NMOS gates. The pseudo-NMOS loads draw
* current only while en is high, so the block is static when powered down.

xenbp    enb      vssa     vdda     vdda  sg13_lv_pmos  w=0.15u  l=2u      ; weak load, a few uA with en high
xenbn    enb      en       vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

xazbp    azb      vssa     vdda     vdda  sg13_lv_pmos  w=0.3u   l=0.5u    ; about 10 uA in auto-zero, azb rises 0.3 to 0.6 ns after az falls
xazbn1   azb      az       azbs     vssa  sg13_lv_nmos  w=1u     l=0.13u
xazbn2   azbs     en       vssa     vssa  sg13_lv_nmos  w=1u     l=0.13u

xazp     azv      azb      vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u
xazn     azv      azb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

* ------------------------------------------------------------------------------
* Input selection
* ------------------------------------------------------------------------------
* PMOS switches pass the sense levels (0.69 V to VDDA). In auto-zero both gates
* of the first pair sit on inn, the quiet reference node.

xselcmp  inp      azv      gp       vdda  sg13_lv_pmos  w=4u     l=0.13u   ; on in compare, settles the 8 um2 gate at 0.69 V, slow
xselaz   inn      azb      gp       vdda  sg13_lv_pmos  w=4u     l=0.13u   ; on in auto-zero

* When auto-zero ends, the charge of both switches ends up on inp and gp, and
* the sense pair's 2 kohm with about 0.9 pF on each sense node takes some
* 2 ns to let it go. A shorted copy of xselcmp on inn makes the kick common
* to both sense nodes. It leaves 40 uV or less at the comparison at every
* corner.
xdumaz   inn      azv      inn      vdda  sg13_lv_pmos  w=4u     l=0.13u   ; same size as xselcmp, all of whose charge comes from inp

* ------------------------------------------------------------------------------
* Tail bias, gated at the gate
* ------------------------------------------------------------------------------
* The tail gates are switched, so no series switch eats the tail headroom at
* 0.69 V input. Their short length keeps the gate charge taken from vbn small.

xtpass   vbn      en       tailg    vssa  sg13_lv_nmos  w=0.5u   l=0.13u
xtclamp  tailg    enb      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

xtail1   tail1    tailg    vssa     vssa  sg13_lv_nmos  w=20u    l=1u      ; 64 uA at typical, 0.12 V headroom left at slow
xtail2   tail2    tailg    vssa     vssa  sg13_lv_nmos  w=30u    l=1u      ; 96 uA at typical

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* The offset of both stages is stored, so the pairs are kept small. Their
* gates are what the input switches charge and what each stage's load drives,
* and with 32 um2 and 30 um2 the first stage's output pole sat near 2.4 ns at
* slow and left 0.2 to 0.4 mV of the switching kick at the comparison.
xin1p    a1n      gp       tail1    vssa  sg13_lv_nmos  w=32u    l=0.25u ng=4  ; 1.4 uA/um, gm/ID near 19 (18 at 2.7 uA/um, L 0.26u, tables/gmid_typical.csv)
xin1n    a1p      inn      tail1    vssa  sg13_lv_nmos  w=32u    l=0.25u ng=4
xload1p  vdda     a1p      vssa     rppd  w=1u     l=24u            ; 6.25 kohm, 0.2 V drop, 0.3 V at fast where the tail runs 1.6 times higher
xload1n  vdda     a1n      vssa     rppd  w=1u     l=24u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

xin2p    an       a1p      tail2    vssa  sg13_lv_nmos  w=40u    l=0.25u ng=4  ; 2 uA/um, gm/ID near 18 (tables/gmid_typical.csv, L 0.26u)
xin2n    ap       a1n      tail2    vssa  sg13_lv_nmos  w=40u    l=0.25u ng=4
xload2p  vdda     ap       vssa     rppd  w=1u     l=19.2u          ; 5 kohm, 0.24 V drop, 2.3 ns with the storage capacitor
xload2n  vdda     an       vssa     rppd  w=1u     l=19.2u

* ------------------------------------------------------------------------------
* Output offset storage
* ------------------------------------------------------------------------------
* ap and an carry the amplified input plus offset. At an operating point the
* stored offset is ap - an in auto-zero, and a decision is the change of
* ap - an from the auto-zero point to the compare point.
* The clamps take azc and azq, which follow az within about 0.1 ns, so they
* open before the slower azb and azv move the input switches and no part of
* the input step is stored.
* The capacitors are sized well above the comparator input (about 45 fF), so
* 89% of ap - an reaches the comparator, against 55% with 96 fF. The second
* stage runs 96 uA into 5 kohm so that they still settle within the 16 ns
* auto-zero phase at 0.69 V and slow.

xcsp     ap       outp     cap_cmim  w=16u  l=16u                  ; 384 fF
xcsn     an       outn     cap_cmim  w=16u  l=16u

xclp     outp     azc      vcm      vssa  sg13_lv_nmos  w=2.4u   l=0.13u   ; Vgs is one diode drop, 0.6 to 0.75 V at every supply pairing
xcln     outn     azc      vcm      vssa  sg13_lv_nmos  w=2.4u   l=0.13u
xclpp    outp     azq      vcm      vdda  sg13_lv_pmos  w=2.4u   l=0.13u   ; helps where vcm is high, at fast
xclpn    outn     azq      vcm      vdda  sg13_lv_pmos  w=2.4u   l=0.13u
xoffp    outp     enb      vssa     vssa  sg13_lv_nmos  w=0.3u   l=0.13u   ; holds the outputs when off
xoffn    outn     enb      vssa     vssa  sg13_lv_nmos  w=0.3u   l=0.13u

* ------------------------------------------------------------------------------
* Clamp level
* ------------------------------------------------------------------------------
* The comparator's PMOS pair starts each decision with its gates at vcm, one
* diode drop below VDDA, so it runs near gm/ID 6 at every corner. Clamped to
* vssa it had about 1 V of overdrive at fast and the latch mismatch reached
* the input with little gain. At gm/ID 8 vcm sat so high at slow that the
* NMOS clamps did not finish the auto-zero in 16 ns.

xcmsink  vcm      tailg    vssa     vssa  sg13_lv_nmos  w=5u     l=1u      ; 16 uA, a quarter of tail1
xcmdiode vcm      vcm      vdda     vdda  sg13_lv_pmos  w=3.6u   l=1u      ; 4.4 uA/um, gm/ID 6 at L 1u (tables/gmid_typical.csv), vcm 0.41 V at slow
xcmcap   vcm      vssa     cap_cmim  w=12u  l=12u                  ; 216 fF against the clamps' charge

* azq is a fast VDDA-level complement of az for the PMOS clamps, and azc its
* inverse for the NMOS clamps. An NMOS clamp on az itself had only DVDD less
* vcm of drive, which is below its threshold at ss with VDDA 1.32 V and DVDD
* 1.08 V. Both must move before azb and azv switch the inputs, so the load of
* azq is strong. It draws current only in auto-zero, and with en low both
* clamps are off.
xazqp    azq      vssa     vdda     vdda  sg13_lv_pmos  w=0.5u   l=0.13u   ; about 60 uA in auto-zero at fast
xazqn1   azq      az       azqs     vssa  sg13_lv_nmos  w=2u     l=0.13u
xazqn2   azqs     en       vssa     vssa  sg13_lv_nmos  w=2u     l=0.13u
xazcp    azc      azq      vdda     vdda  sg13_lv_pmos  w=1u     l=0.13u   ; 5 fF of clamp gates, tens of ps
xazcn    azc      azq      vssa     vssa  sg13_lv_nmos  w=0.5u   l=0.13u

.ends preamp
