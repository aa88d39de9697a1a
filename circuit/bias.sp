* ==============================================================================
* bias.sp  Wide-swing cascode bias for the current cells
* ==============================================================================

.subckt bias iref vbn vbc vdda vssa

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* iref enters at the top of the shift resistor, so vbc sits one resistor drop
* above vbn and the replica unit runs at the drain voltage of a cell tail.
xshift  iref  vbn   vssa  rppd  w=1u  l=108u  ; 28 kohm, tail 0.24 V at slow
xtap    iref  vbc   vssa  rppd  w=1u  l=4u    ; no DC, keeps the cascode gate line off the shift node

* ------------------------------------------------------------------------------
* Cascoded diode
* ------------------------------------------------------------------------------
xcas    vbn   vbc   node  vssa  sg13_lv_nmos  w=3u   l=0.5u  ng=1  ; 3.3 uA/um, same density as every cell cascode
xunit   node  vbn   vssa  vssa  sg13_lv_nmos  w=10u  l=4u    ng=8  ; one unit source, gm/ID 11 at 4 uA/sq

.ends bias
