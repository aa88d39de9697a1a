* ==============================================================================
* zantrel_analog.sp  Zantrel analog core on VDDA
* ==============================================================================

.subckt zantrel_analog vdda vssa iref clk
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ ub8 ub9 ub10 ub11 ub12 ub13 ub14 b0 b1 b2 b3 bb0 bb1 bb2 bb3 outp outn
+ park0 park1 park2 park3 park4 park5 park6 park7 park8 park9 park10 park11 park12
+ park13 park14 park15 park16 park17 park18 spare_cal half pre_en az cmp_clk cmp_q
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12
+ trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24
+ trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36
+ trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60
+ trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72
+ trim73 trim74

* ------------------------------------------------------------------------------
* Bias, driver rail and clock
* ------------------------------------------------------------------------------

xbias   iref vbn vbc vdda vssa  bias
xrail   vl vbn vdda vssa        driver_rail
xclock  clk ck ckb vdda vssa    clock_buffer

* ------------------------------------------------------------------------------
* Latch drivers
* ------------------------------------------------------------------------------

xdriver0   u0   ub0   ck ckb park0   swp0   swn0   cal0   vl vdda vssa latch_driver
xdriver1   u1   ub1   ck ckb park1   swp1   swn1   cal1   vl vdda vssa latch_driver
xdriver2   u2   ub2   ck ckb park2   swp2   swn2   cal2   vl vdda vssa latch_driver
xdriver3   u3   ub3   ck ckb park3   swp3   swn3   cal3   vl vdda vssa latch_driver
xdriver4   u4   ub4   ck ckb park4   swp4   swn4   cal4   vl vdda vssa latch_driver
xdriver5   u5   ub5   ck ckb park5   swp5   swn5   cal5   vl vdda vssa latch_driver
xdriver6   u6   ub6   ck ckb park6   swp6   swn6   cal6   vl vdda vssa latch_driver
xdriver7   u7   ub7   ck ckb park7   swp7   swn7   cal7   vl vdda vssa latch_driver
xdriver8   u8   ub8   ck ckb park8   swp8   swn8   cal8   vl vdda vssa latch_driver
xdriver9   u9   ub9   ck ckb park9   swp9   swn9   cal9   vl vdda vssa latch_driver
xdriver10  u10  ub10  ck ckb park10  swp10  swn10  cal10  vl vdda vssa latch_driver
xdriver11  u11  ub11  ck ckb park11  swp11  swn11  cal11  vl vdda vssa latch_driver
xdriver12  u12  ub12  ck ckb park12  swp12  swn12  cal12  vl vdda vssa latch_driver
xdriver13  u13  ub13  ck ckb park13  swp13  swn13  cal13  vl vdda vssa latch_driver
xdriver14  u14  ub14  ck ckb park14  swp14  swn14  cal14  vl vdda vssa latch_driver
xdriver15  b0   bb0   ck ckb park15  bswp0  bswn0  bcal0  vl vdda vssa latch_driver_binary
xdriver16  b1   bb1   ck ckb park16  bswp1  bswn1  bcal1  vl vdda vssa latch_driver_binary
xdriver17  b2   bb2   ck ckb park17  bswp2  bswn2  bcal2  vl vdda vssa latch_driver_binary
xdriver18  b3   bb3   ck ckb park18  bswp3  bswn3  bcal3  vl vdda vssa latch_driver_binary

* Dummy driver keeps the load of every clock leaf equal. It holds data 0.
xdriver19  vssa vdda ck ckb vssa dummy_swp dummy_swn dummy_cal vl vdda vssa latch_driver

* ------------------------------------------------------------------------------
* Current cells, loads and sense resistors
* ------------------------------------------------------------------------------

xarray outp outn sense_a sense_b
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14
+ bswp0 bswp1 bswp2 bswp3 bswn0 bswn1 bswn2 bswn3 bcal0 bcal1 bcal2 bcal3 spare_cal
+ half trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35
+ trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71
+ trim72 trim73 trim74 vbn vbc vdda vssa cell_array
xload  outp outn vdda             output_load
xsense sense_a sense_b vdda       sense

* ------------------------------------------------------------------------------
* Trim comparator
* ------------------------------------------------------------------------------

xpreamp     sense_a sense_b az pre_en pre_p pre_n vbn vdda vssa  preamp
xcomparator pre_p pre_n cmp_clk cmp_q cmp_qb vdda vssa           comparator

.ends zantrel_analog
