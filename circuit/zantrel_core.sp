* ==============================================================================
* zantrel_core.sp  Zantrel DAC core, decoder to outputs
* ==============================================================================
* The sequencer is logic that runs in d_cosim, so it is instantiated beside
* this level by the trim benches. Every port it drives is a DVDD logic level.

.include zantrel_analog.sp

.subckt zantrel_core vdda vssa dvdd dvss iref clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 outp outn
+ park0 park1 park2 park3 park4 park5 park6 park7 park8 park9 park10 park11 park12
+ park13 park14 park15 park16 park17 park18 spare_cal half pre_en az cmp_clk cmp_q
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12
+ trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24
+ trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36
+ trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48
+ trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60
+ trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72
+ trim73 trim74

xdecoder clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ub0 ub1
+ ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 b0 b1 b2 b3 bb0 bb1 bb2
+ bb3 dvdd dvss decoder

xanalog vdda vssa iref clk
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
+ zantrel_analog

.ends zantrel_core
