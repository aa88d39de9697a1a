* ==============================================================================
* driver_rail.sp  Low rail vl for the switch drivers
* ==============================================================================

.subckt driver_rail vl vbn vdda vssa

* Reference from vbn
xref     pref  vbn   vssa  vssa  sg13_lv_nmos  w=10u  l=4u     ; one unit source, 10 uA
xpdiode  pref  pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; gm/ID 6 at L 1u (tables/gmid_typical.csv)
xpmain   vl    pref  vdda  vdda  sg13_lv_pmos  w=14u  l=1u     ; 70 uA into the replica
xpshift  shift pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; 10 uA through the level shift

* Replica and level shift
* The replica runs near its zero temperature coefficient point (0.50 V) and
* the shift resistor takes 0.1 V off its gate, so vl holds near 0.4 V at every
* corner. The rppd tolerance partly cancels the replica's process shift.
xreplica vl    shift vssa  vssa  sg13_lv_nmos  w=10u  l=2u     ; 80 uA, gm/ID 6 at L 2u (tables/gmid_typical.csv)
xrshift  shift vl    vssa  rppd          w=0.5u l=19u          ; about 10 kohm

* Decoupling
xdecap   vl    vssa  cap_cmim      w=40u  l=40u                 ; about 2.4 pF

.ends driver_rail
