* ==============================================================================
* sense.sp  Matched 2 kohm rppd sense pair
* ==============================================================================

.subckt sense sense_a sense_b vdda

* Each resistor is four 500 ohm segments of 30 um by 57.4 um (6.9k um2 in
* all), so the pair's rsh mismatch is 0.026% sigma (1.5% um / sqrt(area)
* each). The segments alternate D A B A B B A B A D along one row, which puts
* both resistors on one centroid. The rppd substrate terminal goes to vdda
* because the block has no ground port, and both are AC ground.

* Resistor A
xa1     vdda      a1        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xa2     a1        a2        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xa3     a2        a3        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xa4     a3        sense_a   vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2

* Resistor B
xb1     vdda      b1        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xb2     b1        b2        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xb3     b2        b3        vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2
xb4     b3        sense_b   vdda  rppd  w=30u   l=57.4u   ; 500 ohm, 1722 um2

* End dummies
xdummy1 vdda      vdda      vdda  rppd  w=30u   l=57.4u
xdummy2 vdda      vdda      vdda  rppd  w=30u   l=57.4u

.ends sense
