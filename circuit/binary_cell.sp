* ==============================================================================
* binary_cell.sp  One, two, four and eight LSB current cells
* ==============================================================================

* Unit sources are the unary cell's own unit. Cascodes and switches keep its
* 3 um and 1 um per LSB, so every cell has the same tail and cs node voltages.

.subckt binary_cell1 outp outn sense_b swp swn cal vbn vbc vdda vssa
xunit0   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xcas     cs       vbc   tail  vssa  sg13_lv_nmos  w=3u   l=0.5u  ng=1
xswp     outp     swp   cs    vssa  sg13_lv_nmos  w=1u   l=0.2u  ng=1
xswn     outn     swn   cs    vssa  sg13_lv_nmos  w=1u   l=0.2u  ng=1
xcal     sense_b  cal   cs    vssa  sg13_lv_nmos  w=1u   l=0.2u  ng=1
.ends binary_cell1

.subckt binary_cell2 outp outn sense_b swp swn cal vbn vbc vdda vssa
xunit0   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit1   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xcas     cs       vbc   tail  vssa  sg13_lv_nmos  w=6u   l=0.5u  ng=2
xswp     outp     swp   cs    vssa  sg13_lv_nmos  w=2u   l=0.2u  ng=2
xswn     outn     swn   cs    vssa  sg13_lv_nmos  w=2u   l=0.2u  ng=2
xcal     sense_b  cal   cs    vssa  sg13_lv_nmos  w=2u   l=0.2u  ng=2
.ends binary_cell2

.subckt binary_cell4 outp outn sense_b swp swn cal vbn vbc vdda vssa
xunit0   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit1   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit2   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit3   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xcas     cs       vbc   tail  vssa  sg13_lv_nmos  w=12u  l=0.5u  ng=4
xswp     outp     swp   cs    vssa  sg13_lv_nmos  w=4u   l=0.2u  ng=4
xswn     outn     swn   cs    vssa  sg13_lv_nmos  w=4u   l=0.2u  ng=4
xcal     sense_b  cal   cs    vssa  sg13_lv_nmos  w=4u   l=0.2u  ng=4
.ends binary_cell4

.subckt binary_cell8 outp outn sense_b swp swn cal vbn vbc vdda vssa
xunit0   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit1   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit2   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit3   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit4   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit5   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit6   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xunit7   tail     vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8
xcas     cs       vbc   tail  vssa  sg13_lv_nmos  w=24u  l=0.5u  ng=8
xswp     outp     swp   cs    vssa  sg13_lv_nmos  w=8u   l=0.2u  ng=8
xswn     outn     swn   cs    vssa  sg13_lv_nmos  w=8u   l=0.2u  ng=8
xcal     sense_b  cal   cs    vssa  sg13_lv_nmos  w=8u   l=0.2u  ng=8
.ends binary_cell8
