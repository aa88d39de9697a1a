* ==============================================================================
* cell_array_wires.sp  Estimated wire loads of the undrawn array
* ==============================================================================

* Ideal capacitors sized for a core about 230 um on a side, placed beside the
* schematic array because the drawn array must hold devices only. They go
* once signoff/zantrel.toml gives cell_array its layout, whose extraction
* carries the real wiring.

.subckt cell_array_wires outp outn sense_a sense_b vbn vbc vssa
cwireoutp     outp     vssa  70f
cwireoutn     outn     vssa  70f
cwiresensea   sense_a  vssa  45f
cwiresenseb   sense_b  vssa  45f
cwirevbn      vbn      vssa  115f
cwirevbc      vbc      vssa  115f
.ends cell_array_wires
