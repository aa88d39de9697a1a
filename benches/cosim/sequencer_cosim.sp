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

* The flops of the sequencer switch about 0.1 ns after the clock edge, against
* the 1 ns default of d_cosim.
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/gen/sequencer.vvp"]
+ delay=100p
.model sequencer_high d_pullup
.model sequencer_low  d_pulldown
.model sequencer_not  d_inverter rise_delay=1p fall_delay=1p
.model sequencer_and  d_and      rise_delay=1p fall_delay=1p
.model sequencer_or   d_or       rise_delay=1p fall_delay=1p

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

* Trim held at the pins in reset
* Icarus gives its first outputs after the operating point. While rst_n is
* low these gates also pass the pins to trim, as the sequencer does after
* reset, so the operating point has the reset code and vbn starts settled.
areset d_rst_n d_reset sequencer_not
ahold4 [d_trim4 d_reset] d_held_trim4 sequencer_or
ahold9 [d_trim9 d_reset] d_held_trim9 sequencer_or
ahold14 [d_trim14 d_reset] d_held_trim14 sequencer_or
ahold19 [d_trim19 d_reset] d_held_trim19 sequencer_or
ahold24 [d_trim24 d_reset] d_held_trim24 sequencer_or
ahold29 [d_trim29 d_reset] d_held_trim29 sequencer_or
ahold34 [d_trim34 d_reset] d_held_trim34 sequencer_or
ahold39 [d_trim39 d_reset] d_held_trim39 sequencer_or
ahold44 [d_trim44 d_reset] d_held_trim44 sequencer_or
ahold49 [d_trim49 d_reset] d_held_trim49 sequencer_or
ahold54 [d_trim54 d_reset] d_held_trim54 sequencer_or
ahold59 [d_trim59 d_reset] d_held_trim59 sequencer_or
ahold64 [d_trim64 d_reset] d_held_trim64 sequencer_or
ahold69 [d_trim69 d_reset] d_held_trim69 sequencer_or
ahold74 [d_trim74 d_reset] d_held_trim74 sequencer_or

* Outputs
aoutputs
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4 d_park3
+ d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk d_held_trim4
+ d_trim3 d_trim2 d_trim1 d_trim0 d_held_trim9 d_trim8 d_trim7 d_trim6 d_trim5
+ d_held_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_held_trim19 d_trim18 d_trim17
+ d_trim16 d_trim15 d_held_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_held_trim29
+ d_trim28 d_trim27 d_trim26 d_trim25 d_held_trim34 d_trim33 d_trim32 d_trim31
+ d_trim30 d_held_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_held_trim44 d_trim43
+ d_trim42 d_trim41 d_trim40 d_held_trim49 d_trim48 d_trim47 d_trim46 d_trim45
+ d_held_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_held_trim59 d_trim58 d_trim57
+ d_trim56 d_trim55 d_held_trim64 d_trim63 d_trim62 d_trim61 d_trim60 d_held_trim69
+ d_trim68 d_trim67 d_trim66 d_trim65 d_held_trim74 d_trim73 d_trim72 d_trim71
+ d_trim70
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

* Trim held at the pins in reset
* Icarus gives its first outputs after the operating point. While rst_n is
* low these gates also pass the pins to trim, as the sequencer does after
* reset, so the operating point has the reset code and vbn starts settled.
areset d_rst_n d_reset sequencer_not
apass0 [d_reset d_trim_pin0] d_pass_trim0 sequencer_and
ahold0 [d_trim0 d_pass_trim0] d_held_trim0 sequencer_or
apass1 [d_reset d_trim_pin1] d_pass_trim1 sequencer_and
ahold1 [d_trim1 d_pass_trim1] d_held_trim1 sequencer_or
apass2 [d_reset d_trim_pin2] d_pass_trim2 sequencer_and
ahold2 [d_trim2 d_pass_trim2] d_held_trim2 sequencer_or
apass3 [d_reset d_trim_pin3] d_pass_trim3 sequencer_and
ahold3 [d_trim3 d_pass_trim3] d_held_trim3 sequencer_or
apass4 [d_reset d_trim_pin4] d_pass_trim4 sequencer_and
ahold4 [d_trim4 d_pass_trim4] d_held_trim4 sequencer_or
apass5 [d_reset d_trim_pin5] d_pass_trim5 sequencer_and
ahold5 [d_trim5 d_pass_trim5] d_held_trim5 sequencer_or
apass6 [d_reset d_trim_pin6] d_pass_trim6 sequencer_and
ahold6 [d_trim6 d_pass_trim6] d_held_trim6 sequencer_or
apass7 [d_reset d_trim_pin7] d_pass_trim7 sequencer_and
ahold7 [d_trim7 d_pass_trim7] d_held_trim7 sequencer_or
apass8 [d_reset d_trim_pin8] d_pass_trim8 sequencer_and
ahold8 [d_trim8 d_pass_trim8] d_held_trim8 sequencer_or
apass9 [d_reset d_trim_pin9] d_pass_trim9 sequencer_and
ahold9 [d_trim9 d_pass_trim9] d_held_trim9 sequencer_or
apass10 [d_reset d_trim_pin10] d_pass_trim10 sequencer_and
ahold10 [d_trim10 d_pass_trim10] d_held_trim10 sequencer_or
apass11 [d_reset d_trim_pin11] d_pass_trim11 sequencer_and
ahold11 [d_trim11 d_pass_trim11] d_held_trim11 sequencer_or
apass12 [d_reset d_trim_pin12] d_pass_trim12 sequencer_and
ahold12 [d_trim12 d_pass_trim12] d_held_trim12 sequencer_or
apass13 [d_reset d_trim_pin13] d_pass_trim13 sequencer_and
ahold13 [d_trim13 d_pass_trim13] d_held_trim13 sequencer_or
apass14 [d_reset d_trim_pin14] d_pass_trim14 sequencer_and
ahold14 [d_trim14 d_pass_trim14] d_held_trim14 sequencer_or
apass15 [d_reset d_trim_pin15] d_pass_trim15 sequencer_and
ahold15 [d_trim15 d_pass_trim15] d_held_trim15 sequencer_or
apass16 [d_reset d_trim_pin16] d_pass_trim16 sequencer_and
ahold16 [d_trim16 d_pass_trim16] d_held_trim16 sequencer_or
apass17 [d_reset d_trim_pin17] d_pass_trim17 sequencer_and
ahold17 [d_trim17 d_pass_trim17] d_held_trim17 sequencer_or
apass18 [d_reset d_trim_pin18] d_pass_trim18 sequencer_and
ahold18 [d_trim18 d_pass_trim18] d_held_trim18 sequencer_or
apass19 [d_reset d_trim_pin19] d_pass_trim19 sequencer_and
ahold19 [d_trim19 d_pass_trim19] d_held_trim19 sequencer_or
apass20 [d_reset d_trim_pin20] d_pass_trim20 sequencer_and
ahold20 [d_trim20 d_pass_trim20] d_held_trim20 sequencer_or
apass21 [d_reset d_trim_pin21] d_pass_trim21 sequencer_and
ahold21 [d_trim21 d_pass_trim21] d_held_trim21 sequencer_or
apass22 [d_reset d_trim_pin22] d_pass_trim22 sequencer_and
ahold22 [d_trim22 d_pass_trim22] d_held_trim22 sequencer_or
apass23 [d_reset d_trim_pin23] d_pass_trim23 sequencer_and
ahold23 [d_trim23 d_pass_trim23] d_held_trim23 sequencer_or
apass24 [d_reset d_trim_pin24] d_pass_trim24 sequencer_and
ahold24 [d_trim24 d_pass_trim24] d_held_trim24 sequencer_or
apass25 [d_reset d_trim_pin25] d_pass_trim25 sequencer_and
ahold25 [d_trim25 d_pass_trim25] d_held_trim25 sequencer_or
apass26 [d_reset d_trim_pin26] d_pass_trim26 sequencer_and
ahold26 [d_trim26 d_pass_trim26] d_held_trim26 sequencer_or
apass27 [d_reset d_trim_pin27] d_pass_trim27 sequencer_and
ahold27 [d_trim27 d_pass_trim27] d_held_trim27 sequencer_or
apass28 [d_reset d_trim_pin28] d_pass_trim28 sequencer_and
ahold28 [d_trim28 d_pass_trim28] d_held_trim28 sequencer_or
apass29 [d_reset d_trim_pin29] d_pass_trim29 sequencer_and
ahold29 [d_trim29 d_pass_trim29] d_held_trim29 sequencer_or
apass30 [d_reset d_trim_pin30] d_pass_trim30 sequencer_and
ahold30 [d_trim30 d_pass_trim30] d_held_trim30 sequencer_or
apass31 [d_reset d_trim_pin31] d_pass_trim31 sequencer_and
ahold31 [d_trim31 d_pass_trim31] d_held_trim31 sequencer_or
apass32 [d_reset d_trim_pin32] d_pass_trim32 sequencer_and
ahold32 [d_trim32 d_pass_trim32] d_held_trim32 sequencer_or
apass33 [d_reset d_trim_pin33] d_pass_trim33 sequencer_and
ahold33 [d_trim33 d_pass_trim33] d_held_trim33 sequencer_or
apass34 [d_reset d_trim_pin34] d_pass_trim34 sequencer_and
ahold34 [d_trim34 d_pass_trim34] d_held_trim34 sequencer_or
apass35 [d_reset d_trim_pin35] d_pass_trim35 sequencer_and
ahold35 [d_trim35 d_pass_trim35] d_held_trim35 sequencer_or
apass36 [d_reset d_trim_pin36] d_pass_trim36 sequencer_and
ahold36 [d_trim36 d_pass_trim36] d_held_trim36 sequencer_or
apass37 [d_reset d_trim_pin37] d_pass_trim37 sequencer_and
ahold37 [d_trim37 d_pass_trim37] d_held_trim37 sequencer_or
apass38 [d_reset d_trim_pin38] d_pass_trim38 sequencer_and
ahold38 [d_trim38 d_pass_trim38] d_held_trim38 sequencer_or
apass39 [d_reset d_trim_pin39] d_pass_trim39 sequencer_and
ahold39 [d_trim39 d_pass_trim39] d_held_trim39 sequencer_or
apass40 [d_reset d_trim_pin40] d_pass_trim40 sequencer_and
ahold40 [d_trim40 d_pass_trim40] d_held_trim40 sequencer_or
apass41 [d_reset d_trim_pin41] d_pass_trim41 sequencer_and
ahold41 [d_trim41 d_pass_trim41] d_held_trim41 sequencer_or
apass42 [d_reset d_trim_pin42] d_pass_trim42 sequencer_and
ahold42 [d_trim42 d_pass_trim42] d_held_trim42 sequencer_or
apass43 [d_reset d_trim_pin43] d_pass_trim43 sequencer_and
ahold43 [d_trim43 d_pass_trim43] d_held_trim43 sequencer_or
apass44 [d_reset d_trim_pin44] d_pass_trim44 sequencer_and
ahold44 [d_trim44 d_pass_trim44] d_held_trim44 sequencer_or
apass45 [d_reset d_trim_pin45] d_pass_trim45 sequencer_and
ahold45 [d_trim45 d_pass_trim45] d_held_trim45 sequencer_or
apass46 [d_reset d_trim_pin46] d_pass_trim46 sequencer_and
ahold46 [d_trim46 d_pass_trim46] d_held_trim46 sequencer_or
apass47 [d_reset d_trim_pin47] d_pass_trim47 sequencer_and
ahold47 [d_trim47 d_pass_trim47] d_held_trim47 sequencer_or
apass48 [d_reset d_trim_pin48] d_pass_trim48 sequencer_and
ahold48 [d_trim48 d_pass_trim48] d_held_trim48 sequencer_or
apass49 [d_reset d_trim_pin49] d_pass_trim49 sequencer_and
ahold49 [d_trim49 d_pass_trim49] d_held_trim49 sequencer_or
apass50 [d_reset d_trim_pin50] d_pass_trim50 sequencer_and
ahold50 [d_trim50 d_pass_trim50] d_held_trim50 sequencer_or
apass51 [d_reset d_trim_pin51] d_pass_trim51 sequencer_and
ahold51 [d_trim51 d_pass_trim51] d_held_trim51 sequencer_or
apass52 [d_reset d_trim_pin52] d_pass_trim52 sequencer_and
ahold52 [d_trim52 d_pass_trim52] d_held_trim52 sequencer_or
apass53 [d_reset d_trim_pin53] d_pass_trim53 sequencer_and
ahold53 [d_trim53 d_pass_trim53] d_held_trim53 sequencer_or
apass54 [d_reset d_trim_pin54] d_pass_trim54 sequencer_and
ahold54 [d_trim54 d_pass_trim54] d_held_trim54 sequencer_or
apass55 [d_reset d_trim_pin55] d_pass_trim55 sequencer_and
ahold55 [d_trim55 d_pass_trim55] d_held_trim55 sequencer_or
apass56 [d_reset d_trim_pin56] d_pass_trim56 sequencer_and
ahold56 [d_trim56 d_pass_trim56] d_held_trim56 sequencer_or
apass57 [d_reset d_trim_pin57] d_pass_trim57 sequencer_and
ahold57 [d_trim57 d_pass_trim57] d_held_trim57 sequencer_or
apass58 [d_reset d_trim_pin58] d_pass_trim58 sequencer_and
ahold58 [d_trim58 d_pass_trim58] d_held_trim58 sequencer_or
apass59 [d_reset d_trim_pin59] d_pass_trim59 sequencer_and
ahold59 [d_trim59 d_pass_trim59] d_held_trim59 sequencer_or
apass60 [d_reset d_trim_pin60] d_pass_trim60 sequencer_and
ahold60 [d_trim60 d_pass_trim60] d_held_trim60 sequencer_or
apass61 [d_reset d_trim_pin61] d_pass_trim61 sequencer_and
ahold61 [d_trim61 d_pass_trim61] d_held_trim61 sequencer_or
apass62 [d_reset d_trim_pin62] d_pass_trim62 sequencer_and
ahold62 [d_trim62 d_pass_trim62] d_held_trim62 sequencer_or
apass63 [d_reset d_trim_pin63] d_pass_trim63 sequencer_and
ahold63 [d_trim63 d_pass_trim63] d_held_trim63 sequencer_or
apass64 [d_reset d_trim_pin64] d_pass_trim64 sequencer_and
ahold64 [d_trim64 d_pass_trim64] d_held_trim64 sequencer_or
apass65 [d_reset d_trim_pin65] d_pass_trim65 sequencer_and
ahold65 [d_trim65 d_pass_trim65] d_held_trim65 sequencer_or
apass66 [d_reset d_trim_pin66] d_pass_trim66 sequencer_and
ahold66 [d_trim66 d_pass_trim66] d_held_trim66 sequencer_or
apass67 [d_reset d_trim_pin67] d_pass_trim67 sequencer_and
ahold67 [d_trim67 d_pass_trim67] d_held_trim67 sequencer_or
apass68 [d_reset d_trim_pin68] d_pass_trim68 sequencer_and
ahold68 [d_trim68 d_pass_trim68] d_held_trim68 sequencer_or
apass69 [d_reset d_trim_pin69] d_pass_trim69 sequencer_and
ahold69 [d_trim69 d_pass_trim69] d_held_trim69 sequencer_or
apass70 [d_reset d_trim_pin70] d_pass_trim70 sequencer_and
ahold70 [d_trim70 d_pass_trim70] d_held_trim70 sequencer_or
apass71 [d_reset d_trim_pin71] d_pass_trim71 sequencer_and
ahold71 [d_trim71 d_pass_trim71] d_held_trim71 sequencer_or
apass72 [d_reset d_trim_pin72] d_pass_trim72 sequencer_and
ahold72 [d_trim72 d_pass_trim72] d_held_trim72 sequencer_or
apass73 [d_reset d_trim_pin73] d_pass_trim73 sequencer_and
ahold73 [d_trim73 d_pass_trim73] d_held_trim73 sequencer_or
apass74 [d_reset d_trim_pin74] d_pass_trim74 sequencer_and
ahold74 [d_trim74 d_pass_trim74] d_held_trim74 sequencer_or

* Outputs
aoutputs
+ [
+ d_cal_busy d_scan_out d_park18 d_park17 d_park16 d_park15 d_park14 d_park13
+ d_park12 d_park11 d_park10 d_park9 d_park8 d_park7 d_park6 d_park5 d_park4 d_park3
+ d_park2 d_park1 d_park0 d_spare_cal d_half d_pre_en d_az d_cmp_clk d_held_trim4
+ d_held_trim3 d_held_trim2 d_held_trim1 d_held_trim0 d_held_trim9 d_held_trim8
+ d_held_trim7 d_held_trim6 d_held_trim5 d_held_trim14 d_held_trim13 d_held_trim12
+ d_held_trim11 d_held_trim10 d_held_trim19 d_held_trim18 d_held_trim17
+ d_held_trim16 d_held_trim15 d_held_trim24 d_held_trim23 d_held_trim22
+ d_held_trim21 d_held_trim20 d_held_trim29 d_held_trim28 d_held_trim27
+ d_held_trim26 d_held_trim25 d_held_trim34 d_held_trim33 d_held_trim32
+ d_held_trim31 d_held_trim30 d_held_trim39 d_held_trim38 d_held_trim37
+ d_held_trim36 d_held_trim35 d_held_trim44 d_held_trim43 d_held_trim42
+ d_held_trim41 d_held_trim40 d_held_trim49 d_held_trim48 d_held_trim47
+ d_held_trim46 d_held_trim45 d_held_trim54 d_held_trim53 d_held_trim52
+ d_held_trim51 d_held_trim50 d_held_trim59 d_held_trim58 d_held_trim57
+ d_held_trim56 d_held_trim55 d_held_trim64 d_held_trim63 d_held_trim62
+ d_held_trim61 d_held_trim60 d_held_trim69 d_held_trim68 d_held_trim67
+ d_held_trim66 d_held_trim65 d_held_trim74 d_held_trim73 d_held_trim72
+ d_held_trim71 d_held_trim70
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
