* ==============================================================================
* unary_cell.sp  Sixteen-LSB trimmed current cell
* ==============================================================================

.subckt unary_cell outp outn sense_a swp swn cal t0 t1 t2 t3 t4 vbn vbc vdda vssa

* ------------------------------------------------------------------------------
* Main source and trim
* ------------------------------------------------------------------------------
* Units are 8 fingers of 1.75 um at L 5.6 um, 4 uA per square: gm/ID 11.4 and
* Vdsat 0.17 V at typical, 13.8 and 0.14 V at slow, sigma 0.6% per unit. The
* area is set by the trim unit, one of these fingers.
xunit0   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit1   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit2   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit3   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit4   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit5   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit6   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit7   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit8   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit9   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit10  tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit11  tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit12  tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit13  tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xtrim    tail     t0 t1 t2 t3 t4  vbn  vdda  vssa  trim_dac

* ------------------------------------------------------------------------------
* Cascode and switches
* ------------------------------------------------------------------------------
xcas     cs       vbc   tail  vssa  sg13_lv_nmos  w=48u  l=0.5u  ng=16  ; 3 um per LSB, gm/ID 15 (tables/gmid_typical.csv, L 0.5u), 85 mV above Vdsat at slow
xswp     outp     swp   cs    vssa  sg13_lv_nmos  w=16u  l=0.2u  ng=16  ; 1 um per LSB, gm/ID 12 near 10 uA/um (tables/gmid_typical.csv, L 0.26u), cs node 0.44 V at slow
xswn     outn     swn   cs    vssa  sg13_lv_nmos  w=16u  l=0.2u  ng=16
xcal     sense_a  cal   cs    vssa  sg13_lv_nmos  w=16u  l=0.2u  ng=16
* L 0.2 um rather than minimum because the reverse short-channel effect
* puts Vt 0.1 V higher at 0.13 um, which costs the cs node its headroom.

.ends unary_cell
