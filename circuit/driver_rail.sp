* ==============================================================================
* driver_rail.sp  Low rail vl for the switch drivers
* ==============================================================================

.subckt driver_rail vl vbn vdda vssa

* Reference from vbn
xref     pref  vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u ng=8 ; one unit source, 10 uA, same fingers as the cells
xpdiode  pref  pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; gm/ID 6 at L 1u (tables/gmid_typical.csv)
xpmain   vl    pref  vdda  vdda  sg13_lv_pmos  w=448u l=1u  ng=32 ; 2.0 to 2.2 mA into the replica
xpshift  shift pref  vdda  vdda  sg13_lv_pmos  w=2u   l=1u     ; 10 uA through the level shift

* Replica and level shift
* Every falling switch gate ends its edge on vl, so the replica sets how fast
* the rail recovers from a code's charge. At 2.56 mA its gm is about 15 mS at
* typical, which with the decoupling gives a time constant near 1.3 ns.
* The replica runs near its zero temperature coefficient point (0.50 V) and
* the shift resistor takes 0.1 V off its gate, so vl holds near 0.4 V at every
* corner. The rppd tolerance partly cancels the replica's process shift.
xreplica vl    shift vssa  vssa  sg13_lv_nmos  w=320u l=2u  ng=32 ; gm/ID 6 at L 2u (tables/gmid_typical.csv), gm 15 mS, 4.8 pF of gate
xrshift  shift vl    vssa  rppd          w=0.5u l=19u          ; about 10 kohm

* Decoupling
xdecapa  vl    vssa  cap_cmim      w=80u  l=80u                 ; about 9.6 pF each
xdecapb  vl    vssa  cap_cmim      w=80u  l=80u

* Loop damping
* The shift resistor and the replica's 4.8 pF of gate form a pole near 3 MHz
* inside the loop that holds vl, which alone let the impedance of vl peak at
* about 490 ohm near 20 MHz against 64 ohm at low frequency. The bypass lets
* the gate follow vl at high frequency, and the peak is 1.4 times the low
* frequency value at every corner (switching_rail_ac).
xbypass  vl    shift cap_cmim      w=80u  l=80u                 ; 9.6 pF, twice the gate, so the replica keeps two thirds of its gm

.ends driver_rail
