* ==============================================================================
* sequencer_cosim.sp  Trim sequencer in d_cosim with its bridges
* ==============================================================================
* The compiled module is build/gen/sequencer.vvp (make sequencer), whose top is
* the wrapper sequencer_cosim.sv. Icarus takes the module's inputs and outputs
* in declaration order, each vector highest bit first, so each cell's trim bits
* are listed 5k+4 down to 5k.

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

* DVDD logic and the comparator output (VDDA) are read at 0.54 V, half the
* lowest supply, so every pairing of the supplies reads right.
.model sequencer_input adc_bridge in_low=0.54 in_high=0.54
+ rise_delay=1p fall_delay=1p

* Outputs rise to the dvdd parameter, not to the dvdd node, so a ripple on DVDD
* does not reach them.
.model sequencer_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=50p t_fall=50p input_load=1f

.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/sequencer.vvp"]
.model sequencer_high d_pullup
.model sequencer_low  d_pulldown

* ------------------------------------------------------------------------------
* Static trim pins at code 16
* ------------------------------------------------------------------------------

.subckt sequencer_cosim
+ cal_clk rst_n cal_start cal_one cal_cell0 cal_cell1 cal_cell2 cal_cell3 cmp
+ cal_busy scan_out park0 park1 park2 park3 park4 park5 park6 park7 park8 park9
+ park10 park11 park12 park13 park14 park15 park16 park17 park18 spare_cal half
+ pre_en az cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42
+ trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64
+ trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 dvdd dvss

* Code 16 on every cell's static pins
ahigh d_high sequencer_high
alow  d_low  sequencer_low

* Inputs
ainputs
+ [
+ cal_clk rst_n cal_start cal_one cal_cell3 cal_cell2 cal_cell1 cal_cell0 cmp
+ ]
+ [
+ d_cal_clk d_rst_n d_cal_start d_cal_one d_cal_cell3 d_cal_cell2 d_cal_cell1
+ d_cal_cell0 d_cmp
+ ]
+ sequencer_input

* Sequencer
asequencer
+ [
+ d_cal_clk d_rst_n d_cal_start d_cal_one d_cal_cell3 d_cal_cell2 d_cal_cell1
+ d_cal_cell0 d_high d_low d_low d_low d_low d_high d_low d_low d_low d_low d_high
+ d_low d_low d_low d_low d_high d_low d_low d_low d_low d_high d_low d_low d_low
+ d_low d_high d_low d_low d_low d_low d_high d_low d_low d_low d_low d_high d_low
+ d_low d_low d_low d_high d_low d_low d_low d_low d_high d_low d_low d_low d_low
+ d_high d_low d_low d_low d_low d_high d_low d_low d_low d_low d_high d_low d_low
+ d_low d_low d_high d_low d_low d_low d_low d_high d_low d_low d_low d_low d_cmp
+ ]
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4
+ d_park3 d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim39 d_trim38
+ d_trim37 d_trim36 d_trim35 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50
+ d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70
+ ]
+ sequencer_model

* Outputs
aoutputs
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4
+ d_park3 d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim39 d_trim38
+ d_trim37 d_trim36 d_trim35 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50
+ d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70
+ ]
+ [
+ o_cal_busy o_scan_out o_park18 o_park17 o_park16 o_park15 o_park14 o_park13
+ o_park12 o_park11 o_park10 o_park9 o_park8 o_park7 o_park6 o_park5 o_park4
+ o_park3 o_park2 o_park1 o_park0 o_spare_cal o_half o_pre_en o_az o_cmp_clk
+ o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_trim9 o_trim8 o_trim7 o_trim6 o_trim5
+ o_trim14 o_trim13 o_trim12 o_trim11 o_trim10 o_trim19 o_trim18 o_trim17 o_trim16
+ o_trim15 o_trim24 o_trim23 o_trim22 o_trim21 o_trim20 o_trim29 o_trim28 o_trim27
+ o_trim26 o_trim25 o_trim34 o_trim33 o_trim32 o_trim31 o_trim30 o_trim39 o_trim38
+ o_trim37 o_trim36 o_trim35 o_trim44 o_trim43 o_trim42 o_trim41 o_trim40 o_trim49
+ o_trim48 o_trim47 o_trim46 o_trim45 o_trim54 o_trim53 o_trim52 o_trim51 o_trim50
+ o_trim59 o_trim58 o_trim57 o_trim56 o_trim55 o_trim64 o_trim63 o_trim62 o_trim61
+ o_trim60 o_trim69 o_trim68 o_trim67 o_trim66 o_trim65 o_trim74 o_trim73 o_trim72
+ o_trim71 o_trim70
+ ]
+ sequencer_output

* Output resistance of a small standard cell, estimated
rout_cal_busy   o_cal_busy    cal_busy    1k
rout_scan_out   o_scan_out    scan_out    1k
rout_park0      o_park0       park0       1k
rout_park1      o_park1       park1       1k
rout_park2      o_park2       park2       1k
rout_park3      o_park3       park3       1k
rout_park4      o_park4       park4       1k
rout_park5      o_park5       park5       1k
rout_park6      o_park6       park6       1k
rout_park7      o_park7       park7       1k
rout_park8      o_park8       park8       1k
rout_park9      o_park9       park9       1k
rout_park10     o_park10      park10      1k
rout_park11     o_park11      park11      1k
rout_park12     o_park12      park12      1k
rout_park13     o_park13      park13      1k
rout_park14     o_park14      park14      1k
rout_park15     o_park15      park15      1k
rout_park16     o_park16      park16      1k
rout_park17     o_park17      park17      1k
rout_park18     o_park18      park18      1k
rout_spare_cal  o_spare_cal   spare_cal   1k
rout_half       o_half        half        1k
rout_pre_en     o_pre_en      pre_en      1k
rout_az         o_az          az          1k
rout_cmp_clk    o_cmp_clk     cmp_clk     1k
rout_trim0      o_trim0       trim0       1k
rout_trim1      o_trim1       trim1       1k
rout_trim2      o_trim2       trim2       1k
rout_trim3      o_trim3       trim3       1k
rout_trim4      o_trim4       trim4       1k
rout_trim5      o_trim5       trim5       1k
rout_trim6      o_trim6       trim6       1k
rout_trim7      o_trim7       trim7       1k
rout_trim8      o_trim8       trim8       1k
rout_trim9      o_trim9       trim9       1k
rout_trim10     o_trim10      trim10      1k
rout_trim11     o_trim11      trim11      1k
rout_trim12     o_trim12      trim12      1k
rout_trim13     o_trim13      trim13      1k
rout_trim14     o_trim14      trim14      1k
rout_trim15     o_trim15      trim15      1k
rout_trim16     o_trim16      trim16      1k
rout_trim17     o_trim17      trim17      1k
rout_trim18     o_trim18      trim18      1k
rout_trim19     o_trim19      trim19      1k
rout_trim20     o_trim20      trim20      1k
rout_trim21     o_trim21      trim21      1k
rout_trim22     o_trim22      trim22      1k
rout_trim23     o_trim23      trim23      1k
rout_trim24     o_trim24      trim24      1k
rout_trim25     o_trim25      trim25      1k
rout_trim26     o_trim26      trim26      1k
rout_trim27     o_trim27      trim27      1k
rout_trim28     o_trim28      trim28      1k
rout_trim29     o_trim29      trim29      1k
rout_trim30     o_trim30      trim30      1k
rout_trim31     o_trim31      trim31      1k
rout_trim32     o_trim32      trim32      1k
rout_trim33     o_trim33      trim33      1k
rout_trim34     o_trim34      trim34      1k
rout_trim35     o_trim35      trim35      1k
rout_trim36     o_trim36      trim36      1k
rout_trim37     o_trim37      trim37      1k
rout_trim38     o_trim38      trim38      1k
rout_trim39     o_trim39      trim39      1k
rout_trim40     o_trim40      trim40      1k
rout_trim41     o_trim41      trim41      1k
rout_trim42     o_trim42      trim42      1k
rout_trim43     o_trim43      trim43      1k
rout_trim44     o_trim44      trim44      1k
rout_trim45     o_trim45      trim45      1k
rout_trim46     o_trim46      trim46      1k
rout_trim47     o_trim47      trim47      1k
rout_trim48     o_trim48      trim48      1k
rout_trim49     o_trim49      trim49      1k
rout_trim50     o_trim50      trim50      1k
rout_trim51     o_trim51      trim51      1k
rout_trim52     o_trim52      trim52      1k
rout_trim53     o_trim53      trim53      1k
rout_trim54     o_trim54      trim54      1k
rout_trim55     o_trim55      trim55      1k
rout_trim56     o_trim56      trim56      1k
rout_trim57     o_trim57      trim57      1k
rout_trim58     o_trim58      trim58      1k
rout_trim59     o_trim59      trim59      1k
rout_trim60     o_trim60      trim60      1k
rout_trim61     o_trim61      trim61      1k
rout_trim62     o_trim62      trim62      1k
rout_trim63     o_trim63      trim63      1k
rout_trim64     o_trim64      trim64      1k
rout_trim65     o_trim65      trim65      1k
rout_trim66     o_trim66      trim66      1k
rout_trim67     o_trim67      trim67      1k
rout_trim68     o_trim68      trim68      1k
rout_trim69     o_trim69      trim69      1k
rout_trim70     o_trim70      trim70      1k
rout_trim71     o_trim71      trim71      1k
rout_trim72     o_trim72      trim72      1k
rout_trim73     o_trim73      trim73      1k
rout_trim74     o_trim74      trim74      1k

.ends sequencer_cosim

* ------------------------------------------------------------------------------
* Static trim pins as ports
* ------------------------------------------------------------------------------

.subckt sequencer_cosim_pins
+ cal_clk rst_n cal_start cal_one cal_cell0 cal_cell1 cal_cell2 cal_cell3 cmp
+ cal_busy scan_out park0 park1 park2 park3 park4 park5 park6 park7 park8 park9
+ park10 park11 park12 park13 park14 park15 park16 park17 park18 spare_cal half
+ pre_en az cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20
+ trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42
+ trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64
+ trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim_pin0
+ trim_pin1 trim_pin2 trim_pin3 trim_pin4 trim_pin5 trim_pin6 trim_pin7 trim_pin8
+ trim_pin9 trim_pin10 trim_pin11 trim_pin12 trim_pin13 trim_pin14 trim_pin15
+ trim_pin16 trim_pin17 trim_pin18 trim_pin19 trim_pin20 trim_pin21 trim_pin22
+ trim_pin23 trim_pin24 trim_pin25 trim_pin26 trim_pin27 trim_pin28 trim_pin29
+ trim_pin30 trim_pin31 trim_pin32 trim_pin33 trim_pin34 trim_pin35 trim_pin36
+ trim_pin37 trim_pin38 trim_pin39 trim_pin40 trim_pin41 trim_pin42 trim_pin43
+ trim_pin44 trim_pin45 trim_pin46 trim_pin47 trim_pin48 trim_pin49 trim_pin50
+ trim_pin51 trim_pin52 trim_pin53 trim_pin54 trim_pin55 trim_pin56 trim_pin57
+ trim_pin58 trim_pin59 trim_pin60 trim_pin61 trim_pin62 trim_pin63 trim_pin64
+ trim_pin65 trim_pin66 trim_pin67 trim_pin68 trim_pin69 trim_pin70 trim_pin71
+ trim_pin72 trim_pin73 trim_pin74 dvdd dvss

* Inputs
ainputs
+ [
+ cal_clk rst_n cal_start cal_one cal_cell3 cal_cell2 cal_cell1 cal_cell0 trim_pin4
+ trim_pin3 trim_pin2 trim_pin1 trim_pin0 trim_pin9 trim_pin8 trim_pin7 trim_pin6
+ trim_pin5 trim_pin14 trim_pin13 trim_pin12 trim_pin11 trim_pin10 trim_pin19
+ trim_pin18 trim_pin17 trim_pin16 trim_pin15 trim_pin24 trim_pin23 trim_pin22
+ trim_pin21 trim_pin20 trim_pin29 trim_pin28 trim_pin27 trim_pin26 trim_pin25
+ trim_pin34 trim_pin33 trim_pin32 trim_pin31 trim_pin30 trim_pin39 trim_pin38
+ trim_pin37 trim_pin36 trim_pin35 trim_pin44 trim_pin43 trim_pin42 trim_pin41
+ trim_pin40 trim_pin49 trim_pin48 trim_pin47 trim_pin46 trim_pin45 trim_pin54
+ trim_pin53 trim_pin52 trim_pin51 trim_pin50 trim_pin59 trim_pin58 trim_pin57
+ trim_pin56 trim_pin55 trim_pin64 trim_pin63 trim_pin62 trim_pin61 trim_pin60
+ trim_pin69 trim_pin68 trim_pin67 trim_pin66 trim_pin65 trim_pin74 trim_pin73
+ trim_pin72 trim_pin71 trim_pin70 cmp
+ ]
+ [
+ d_cal_clk d_rst_n d_cal_start d_cal_one d_cal_cell3 d_cal_cell2 d_cal_cell1
+ d_cal_cell0 d_trim_pin4 d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0
+ d_trim_pin9 d_trim_pin8 d_trim_pin7 d_trim_pin6 d_trim_pin5 d_trim_pin14
+ d_trim_pin13 d_trim_pin12 d_trim_pin11 d_trim_pin10 d_trim_pin19 d_trim_pin18
+ d_trim_pin17 d_trim_pin16 d_trim_pin15 d_trim_pin24 d_trim_pin23 d_trim_pin22
+ d_trim_pin21 d_trim_pin20 d_trim_pin29 d_trim_pin28 d_trim_pin27 d_trim_pin26
+ d_trim_pin25 d_trim_pin34 d_trim_pin33 d_trim_pin32 d_trim_pin31 d_trim_pin30
+ d_trim_pin39 d_trim_pin38 d_trim_pin37 d_trim_pin36 d_trim_pin35 d_trim_pin44
+ d_trim_pin43 d_trim_pin42 d_trim_pin41 d_trim_pin40 d_trim_pin49 d_trim_pin48
+ d_trim_pin47 d_trim_pin46 d_trim_pin45 d_trim_pin54 d_trim_pin53 d_trim_pin52
+ d_trim_pin51 d_trim_pin50 d_trim_pin59 d_trim_pin58 d_trim_pin57 d_trim_pin56
+ d_trim_pin55 d_trim_pin64 d_trim_pin63 d_trim_pin62 d_trim_pin61 d_trim_pin60
+ d_trim_pin69 d_trim_pin68 d_trim_pin67 d_trim_pin66 d_trim_pin65 d_trim_pin74
+ d_trim_pin73 d_trim_pin72 d_trim_pin71 d_trim_pin70 d_cmp
+ ]
+ sequencer_input

* Sequencer
asequencer
+ [
+ d_cal_clk d_rst_n d_cal_start d_cal_one d_cal_cell3 d_cal_cell2 d_cal_cell1
+ d_cal_cell0 d_trim_pin4 d_trim_pin3 d_trim_pin2 d_trim_pin1 d_trim_pin0
+ d_trim_pin9 d_trim_pin8 d_trim_pin7 d_trim_pin6 d_trim_pin5 d_trim_pin14
+ d_trim_pin13 d_trim_pin12 d_trim_pin11 d_trim_pin10 d_trim_pin19 d_trim_pin18
+ d_trim_pin17 d_trim_pin16 d_trim_pin15 d_trim_pin24 d_trim_pin23 d_trim_pin22
+ d_trim_pin21 d_trim_pin20 d_trim_pin29 d_trim_pin28 d_trim_pin27 d_trim_pin26
+ d_trim_pin25 d_trim_pin34 d_trim_pin33 d_trim_pin32 d_trim_pin31 d_trim_pin30
+ d_trim_pin39 d_trim_pin38 d_trim_pin37 d_trim_pin36 d_trim_pin35 d_trim_pin44
+ d_trim_pin43 d_trim_pin42 d_trim_pin41 d_trim_pin40 d_trim_pin49 d_trim_pin48
+ d_trim_pin47 d_trim_pin46 d_trim_pin45 d_trim_pin54 d_trim_pin53 d_trim_pin52
+ d_trim_pin51 d_trim_pin50 d_trim_pin59 d_trim_pin58 d_trim_pin57 d_trim_pin56
+ d_trim_pin55 d_trim_pin64 d_trim_pin63 d_trim_pin62 d_trim_pin61 d_trim_pin60
+ d_trim_pin69 d_trim_pin68 d_trim_pin67 d_trim_pin66 d_trim_pin65 d_trim_pin74
+ d_trim_pin73 d_trim_pin72 d_trim_pin71 d_trim_pin70 d_cmp
+ ]
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4
+ d_park3 d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim39 d_trim38
+ d_trim37 d_trim36 d_trim35 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50
+ d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70
+ ]
+ sequencer_model

* Outputs
aoutputs
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4
+ d_park3 d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim29 d_trim28 d_trim27
+ d_trim26 d_trim25 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim39 d_trim38
+ d_trim37 d_trim36 d_trim35 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50
+ d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70
+ ]
+ [
+ o_cal_busy o_scan_out o_park18 o_park17 o_park16 o_park15 o_park14 o_park13
+ o_park12 o_park11 o_park10 o_park9 o_park8 o_park7 o_park6 o_park5 o_park4
+ o_park3 o_park2 o_park1 o_park0 o_spare_cal o_half o_pre_en o_az o_cmp_clk
+ o_trim4 o_trim3 o_trim2 o_trim1 o_trim0 o_trim9 o_trim8 o_trim7 o_trim6 o_trim5
+ o_trim14 o_trim13 o_trim12 o_trim11 o_trim10 o_trim19 o_trim18 o_trim17 o_trim16
+ o_trim15 o_trim24 o_trim23 o_trim22 o_trim21 o_trim20 o_trim29 o_trim28 o_trim27
+ o_trim26 o_trim25 o_trim34 o_trim33 o_trim32 o_trim31 o_trim30 o_trim39 o_trim38
+ o_trim37 o_trim36 o_trim35 o_trim44 o_trim43 o_trim42 o_trim41 o_trim40 o_trim49
+ o_trim48 o_trim47 o_trim46 o_trim45 o_trim54 o_trim53 o_trim52 o_trim51 o_trim50
+ o_trim59 o_trim58 o_trim57 o_trim56 o_trim55 o_trim64 o_trim63 o_trim62 o_trim61
+ o_trim60 o_trim69 o_trim68 o_trim67 o_trim66 o_trim65 o_trim74 o_trim73 o_trim72
+ o_trim71 o_trim70
+ ]
+ sequencer_output

* Output resistance of a small standard cell, estimated
rout_cal_busy   o_cal_busy    cal_busy    1k
rout_scan_out   o_scan_out    scan_out    1k
rout_park0      o_park0       park0       1k
rout_park1      o_park1       park1       1k
rout_park2      o_park2       park2       1k
rout_park3      o_park3       park3       1k
rout_park4      o_park4       park4       1k
rout_park5      o_park5       park5       1k
rout_park6      o_park6       park6       1k
rout_park7      o_park7       park7       1k
rout_park8      o_park8       park8       1k
rout_park9      o_park9       park9       1k
rout_park10     o_park10      park10      1k
rout_park11     o_park11      park11      1k
rout_park12     o_park12      park12      1k
rout_park13     o_park13      park13      1k
rout_park14     o_park14      park14      1k
rout_park15     o_park15      park15      1k
rout_park16     o_park16      park16      1k
rout_park17     o_park17      park17      1k
rout_park18     o_park18      park18      1k
rout_spare_cal  o_spare_cal   spare_cal   1k
rout_half       o_half        half        1k
rout_pre_en     o_pre_en      pre_en      1k
rout_az         o_az          az          1k
rout_cmp_clk    o_cmp_clk     cmp_clk     1k
rout_trim0      o_trim0       trim0       1k
rout_trim1      o_trim1       trim1       1k
rout_trim2      o_trim2       trim2       1k
rout_trim3      o_trim3       trim3       1k
rout_trim4      o_trim4       trim4       1k
rout_trim5      o_trim5       trim5       1k
rout_trim6      o_trim6       trim6       1k
rout_trim7      o_trim7       trim7       1k
rout_trim8      o_trim8       trim8       1k
rout_trim9      o_trim9       trim9       1k
rout_trim10     o_trim10      trim10      1k
rout_trim11     o_trim11      trim11      1k
rout_trim12     o_trim12      trim12      1k
rout_trim13     o_trim13      trim13      1k
rout_trim14     o_trim14      trim14      1k
rout_trim15     o_trim15      trim15      1k
rout_trim16     o_trim16      trim16      1k
rout_trim17     o_trim17      trim17      1k
rout_trim18     o_trim18      trim18      1k
rout_trim19     o_trim19      trim19      1k
rout_trim20     o_trim20      trim20      1k
rout_trim21     o_trim21      trim21      1k
rout_trim22     o_trim22      trim22      1k
rout_trim23     o_trim23      trim23      1k
rout_trim24     o_trim24      trim24      1k
rout_trim25     o_trim25      trim25      1k
rout_trim26     o_trim26      trim26      1k
rout_trim27     o_trim27      trim27      1k
rout_trim28     o_trim28      trim28      1k
rout_trim29     o_trim29      trim29      1k
rout_trim30     o_trim30      trim30      1k
rout_trim31     o_trim31      trim31      1k
rout_trim32     o_trim32      trim32      1k
rout_trim33     o_trim33      trim33      1k
rout_trim34     o_trim34      trim34      1k
rout_trim35     o_trim35      trim35      1k
rout_trim36     o_trim36      trim36      1k
rout_trim37     o_trim37      trim37      1k
rout_trim38     o_trim38      trim38      1k
rout_trim39     o_trim39      trim39      1k
rout_trim40     o_trim40      trim40      1k
rout_trim41     o_trim41      trim41      1k
rout_trim42     o_trim42      trim42      1k
rout_trim43     o_trim43      trim43      1k
rout_trim44     o_trim44      trim44      1k
rout_trim45     o_trim45      trim45      1k
rout_trim46     o_trim46      trim46      1k
rout_trim47     o_trim47      trim47      1k
rout_trim48     o_trim48      trim48      1k
rout_trim49     o_trim49      trim49      1k
rout_trim50     o_trim50      trim50      1k
rout_trim51     o_trim51      trim51      1k
rout_trim52     o_trim52      trim52      1k
rout_trim53     o_trim53      trim53      1k
rout_trim54     o_trim54      trim54      1k
rout_trim55     o_trim55      trim55      1k
rout_trim56     o_trim56      trim56      1k
rout_trim57     o_trim57      trim57      1k
rout_trim58     o_trim58      trim58      1k
rout_trim59     o_trim59      trim59      1k
rout_trim60     o_trim60      trim60      1k
rout_trim61     o_trim61      trim61      1k
rout_trim62     o_trim62      trim62      1k
rout_trim63     o_trim63      trim63      1k
rout_trim64     o_trim64      trim64      1k
rout_trim65     o_trim65      trim65      1k
rout_trim66     o_trim66      trim66      1k
rout_trim67     o_trim67      trim67      1k
rout_trim68     o_trim68      trim68      1k
rout_trim69     o_trim69      trim69      1k
rout_trim70     o_trim70      trim70      1k
rout_trim71     o_trim71      trim71      1k
rout_trim72     o_trim72      trim72      1k
rout_trim73     o_trim73      trim73      1k
rout_trim74     o_trim74      trim74      1k

.ends sequencer_cosim_pins
