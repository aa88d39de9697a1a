* ==============================================================================
* bias.sp  Wide-swing cascode bias for the current cells
* ==============================================================================

.subckt bias iref vbn vbc vdda vssa

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
* iref enters at the top of the shift resistor, so vbc sits one resistor drop
* above vbn and the replica unit runs at the drain voltage of a cell tail.
xshift  iref  vbn   vssa  rppd  w=1u  l=108u  ; 28 kohm, tail 0.23 V at slow
xtap    iref  vbc   vssa  rppd  w=1u  l=4u    ; no DC, keeps the cascode gate line off the shift node

* ------------------------------------------------------------------------------
* Cascoded diode
* ------------------------------------------------------------------------------
* The replica cascode leaves saturation at typical and fast, where Vgs of the
* unit less its Vdsat is below any cascode Vdsat. Cell currents then run up to
* 1.4% high at fast, the same for every cell.
xcas    vbn   vbc   node  vssa  sg13_lv_nmos  w=3u   l=0.5u  ng=1  ; 3.3 uA/um like every cell cascode, gm/ID 15 (tables/gmid_typical.csv, L 0.5u)
xunit   node  vbn   vssa  vssa  sg13_lv_nmos  w=14u  l=5.6u  ng=8  ; one unit source, gm/ID 11.4 and Vdsat 0.17 V at typical

* ------------------------------------------------------------------------------
* Cascode gate decoupling
* ------------------------------------------------------------------------------
* vbc is fed through the shift resistor, so alone it recovers in about 40 ns.
* The cascode gates of every cell couple the common-source nodes into it, and
* a move of all of them together (0.49 V to 0.82 V when the drivers resolve)
* lifted vbc by 90 mV. At fast the units sit near triode and the cell current
* follows vbc by about 0.2% per 10 mV.
xdecap  vbc   vssa  cap_cmim  w=80u  l=80u  ; about 9.6 pF against 1.5 pF of cascode gates

.ends bias
