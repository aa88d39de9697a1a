* ==============================================================================
* sense.sp  Matched 2 kohm rppd sense pair
* ==============================================================================

.subckt sense sense_a sense_b vdda

* Each resistor is two 1 kohm segments of 244 um2 (488 um2 in all), placed
* D A1 B1 B2 A2 D so the pair shares one centroid. The rppd substrate terminal
* goes to vdda because the block has no ground port, and both are AC ground.

* Resistor A
xa1     vdda      mid_a     vdda  rppd  w=8u    l=30.55u  ; 1 kohm, 244 um2
xa2     mid_a     sense_a   vdda  rppd  w=8u    l=30.55u  ; 1 kohm, 244 um2

* Resistor B
xb1     vdda      mid_b     vdda  rppd  w=8u    l=30.55u  ; 1 kohm, 244 um2
xb2     mid_b     sense_b   vdda  rppd  w=8u    l=30.55u  ; 1 kohm, 244 um2

* End dummies
xdummy1 vdda      vdda      vdda  rppd  w=8u    l=30.55u
xdummy2 vdda      vdda      vdda  rppd  w=8u    l=30.55u

.ends sense
