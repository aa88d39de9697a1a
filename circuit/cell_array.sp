* ==============================================================================
* cell_array.sp  Unary, binary and spare current cells with dummies
* ==============================================================================

.subckt cell_array
+ outp outn sense_a sense_b swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9
+ swp10 swp11 swp12 swp13 swp14 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8
+ swn9 swn10 swn11 swn12 swn13 swn14 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ cal8 cal9 cal10 cal11 cal12 cal13 cal14 bswp0 bswp1 bswp2 bswp3 bswn0 bswn1
+ bswn2 bswn3 bcal0 bcal1 bcal2 bcal3 spare_cal half trim0 trim1 trim2 trim3
+ trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26
+ trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37
+ trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59
+ trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70
+ trim71 trim72 trim73 trim74 vbn vbc vdda vssa

* ------------------------------------------------------------------------------
* Unary cells, one column each
* ------------------------------------------------------------------------------
xunary0  outp outn sense_a swp0  swn0  cal0  trim0 trim1 trim2 trim3 trim4      vbn vbc vdda vssa unary_cell
xunary1  outp outn sense_a swp1  swn1  cal1  trim5 trim6 trim7 trim8 trim9      vbn vbc vdda vssa unary_cell
xunary2  outp outn sense_a swp2  swn2  cal2  trim10 trim11 trim12 trim13 trim14 vbn vbc vdda vssa unary_cell
xunary3  outp outn sense_a swp3  swn3  cal3  trim15 trim16 trim17 trim18 trim19 vbn vbc vdda vssa unary_cell
xunary4  outp outn sense_a swp4  swn4  cal4  trim20 trim21 trim22 trim23 trim24 vbn vbc vdda vssa unary_cell
xunary5  outp outn sense_a swp5  swn5  cal5  trim25 trim26 trim27 trim28 trim29 vbn vbc vdda vssa unary_cell
xunary6  outp outn sense_a swp6  swn6  cal6  trim30 trim31 trim32 trim33 trim34 vbn vbc vdda vssa unary_cell
xunary7  outp outn sense_a swp7  swn7  cal7  trim35 trim36 trim37 trim38 trim39 vbn vbc vdda vssa unary_cell
xunary8  outp outn sense_a swp8  swn8  cal8  trim40 trim41 trim42 trim43 trim44 vbn vbc vdda vssa unary_cell
xunary9  outp outn sense_a swp9  swn9  cal9  trim45 trim46 trim47 trim48 trim49 vbn vbc vdda vssa unary_cell
xunary10 outp outn sense_a swp10 swn10 cal10 trim50 trim51 trim52 trim53 trim54 vbn vbc vdda vssa unary_cell
xunary11 outp outn sense_a swp11 swn11 cal11 trim55 trim56 trim57 trim58 trim59 vbn vbc vdda vssa unary_cell
xunary12 outp outn sense_a swp12 swn12 cal12 trim60 trim61 trim62 trim63 trim64 vbn vbc vdda vssa unary_cell
xunary13 outp outn sense_a swp13 swn13 cal13 trim65 trim66 trim67 trim68 trim69 vbn vbc vdda vssa unary_cell
xunary14 outp outn sense_a swp14 swn14 cal14 trim70 trim71 trim72 trim73 trim74 vbn vbc vdda vssa unary_cell

* ------------------------------------------------------------------------------
* Binary and spare column
* ------------------------------------------------------------------------------
xbinary0 outp outn sense_b bswp0 bswn0 bcal0 vbn vbc vdda vssa binary_cell1
xbinary1 outp outn sense_b bswp1 bswn1 bcal1 vbn vbc vdda vssa binary_cell2
xbinary2 outp outn sense_b bswp2 bswn2 bcal2 vbn vbc vdda vssa binary_cell4
xbinary3 outp outn sense_b bswp3 bswn3 bcal3 vbn vbc vdda vssa binary_cell8
xspare   sense_b spare_cal half vbn vbc vdda vssa spare_cell

* ------------------------------------------------------------------------------
* Dummy ring
* ------------------------------------------------------------------------------
* Each edge of dummy unit sites is one instance, because dummies carry no
* current and need no mismatch of their own. The corner sites belong to the
* top and bottom edges. The inner instance is the one spare site inside the
* array and the three spare rows of the half-step site.
xdummytop     vssa vssa vssa vssa sg13_lv_nmos w=280u  l=5.6u ng=160
xdummybottom  vssa vssa vssa vssa sg13_lv_nmos w=280u  l=5.6u ng=160
xdummyleft    vssa vssa vssa vssa sg13_lv_nmos w=224u  l=5.6u ng=128
xdummyright   vssa vssa vssa vssa sg13_lv_nmos w=224u  l=5.6u ng=128
xdummyinner   vssa vssa vssa vssa sg13_lv_nmos w=24.5u l=5.6u ng=14

.ends cell_array
