* ==============================================================================
* driver_rail.sp  Low rail vl for the switch drivers
* ==============================================================================

.subckt driver_rail vl vbn vdda vssa

* Reference from vbn
xref     pref  vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u ng=8 ; one unit source, 10 uA, same fingers as the cells
xpdiode  pref  pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; gm/ID 6 at L 1u (tables/gmid_typical.csv)
xpmain   vl    pref  vdda  vdda  sg13_lv_pmos  w=112u l=1u  ng=8 ; 560 uA into the replica
xpshift  shift pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; 10 uA through the level shift

* Replica and level shift
* The drivers' pull-downs return about 290 uA to vl when 19 of them toggle
* every cycle, so the replica carries twice that to keep the rise small.
* The replica runs near its zero temperature coefficient point (0.50 V) and
* the shift resistor takes 0.1 V off its gate, so vl holds near 0.4 V at every
* corner. The rppd tolerance partly cancels the replica's process shift.
xreplica vl    shift vssa  vssa  sg13_lv_nmos  w=80u  l=2u  ng=8 ; 640 uA, gm/ID 6 at L 2u (tables/gmid_typical.csv)
xrshift  shift vl    vssa  rppd          w=0.5u l=19u          ; about 10 kohm

* Decoupling
xdecap   vl    vssa  cap_cmim      w=80u  l=80u                 ; about 9.6 pF, 30 mV of ripple from one cycle's charge

.ends driver_rail
