* ==============================================================================
* output_load.sp  Differential 50 ohm rppd loads
* ==============================================================================

.subckt output_load outp outn vdda
* The resistor body terminal goes to vdda because the block has no ground
* pin. The loads sit over an n-well tied to VDDA.
xloadp  vdda  outp  vdda  rppd  w=20u  l=3.58u  ; 50.0 ohm at typical, 0.13 mA/um at full scale
xloadn  vdda  outn  vdda  rppd  w=20u  l=3.58u
.ends output_load
