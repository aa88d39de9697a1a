* ==============================================================================
* spare_cell.sp  Reference LSB and half-step source
* ==============================================================================

.subckt spare_cell sense_b cal half vbn vbc vdda vssa

* ------------------------------------------------------------------------------
* Spare unit
* ------------------------------------------------------------------------------
* The dump switches take vbc as their gate, a fixed level well below any DVDD
* high, so cal and half steer at every pairing of the two supplies and need
* no complement.
xunit     tail      vbn   vssa      vssa  sg13_lv_nmos  w=14u     l=5.6u  ng=8    ; one unit source
xcas      cs        vbc   tail      vssa  sg13_lv_nmos  w=3u      l=0.5u  ng=1
xcal      sense_b   cal   cs        vssa  sg13_lv_nmos  w=1u      l=0.2u
xdump     vdda      vbc   cs        vssa  sg13_lv_nmos  w=1u      l=0.2u

* ------------------------------------------------------------------------------
* Half step
* ------------------------------------------------------------------------------
xhalf     halftail  vbn   vssa      vssa  sg13_lv_nmos  w=0.875u  l=5.6u  ; half a unit finger, 0.61 uA at typical
xhalfcas  drain     vbc   halftail  vssa  sg13_lv_nmos  w=0.2u    l=0.5u  ; without it the step reads 11% high
xhalfon   sense_b   half  drain     vssa  sg13_lv_nmos  w=0.3u    l=0.13u
xhalfoff  vdda      vbc   drain     vssa  sg13_lv_nmos  w=0.3u    l=0.13u

.ends spare_cell
