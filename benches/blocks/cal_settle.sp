cal_settle  Sense node settling before each comparison of a one-cell search

* ==============================================================================
* cal_settle.sp  Sense node settling before each comparison
* ==============================================================================

.include $ROOT/benches/cosim/sequencer_cosim.sp
.include $ROOT/circuit/binary_cell.sp

.option method=gear reltol=1e-4

vdda     vdda     0        {vdd}
vdvdd    dvdd     0        {dvdd}
iref     vdda     iref     10u

* ------------------------------------------------------------------------------
* Bias, rail and the stopped data clock
* ------------------------------------------------------------------------------

xbias    iref     vbn      vbc      vdda     0        bias
xrail    vl       vbn      vdda     0        driver_rail
rclk     0        clk      1k
xclock   clk      ck       ckb      vdda     0        clock_buffer

* ------------------------------------------------------------------------------
* Cell under test (unary cell 7) and the reference cells
* ------------------------------------------------------------------------------
* Both data inputs hold code 0. The 0 V sources are ammeters on the sense nodes.

xdrv7    dvss     dvdd     ck       ckb      park7    swp7     swn7     cal7
+ vl vdda 0 latch_driver
xdrvb0   dvss     dvdd     ck       ckb      park15   bswp0    bswn0    bcal0
+ vl vdda 0 latch_driver_binary
xdrvb1   dvss     dvdd     ck       ckb      park16   bswp1    bswn1    bcal1
+ vl vdda 0 latch_driver_binary
xdrvb2   dvss     dvdd     ck       ckb      park17   bswp2    bswn2    bcal2
+ vl vdda 0 latch_driver_binary
xdrvb3   dvss     dvdd     ck       ckb      park18   bswp3    bswn3    bcal3
+ vl vdda 0 latch_driver_binary
vdvss    dvss     0        0

xcell7   outp     outn     cells_a  swp7     swn7     cal7
+ trim35 trim36 trim37 trim38 trim39 vbn vbc vdda 0 unary_cell
xbin1    outp     outn     cells_b  bswp0    bswn0    bcal0    vbn vbc vdda 0 binary_cell1
xbin2    outp     outn     cells_b  bswp1    bswn1    bcal1    vbn vbc vdda 0 binary_cell2
xbin4    outp     outn     cells_b  bswp2    bswn2    bcal2    vbn vbc vdda 0 binary_cell4
xbin8    outp     outn     cells_b  bswp3    bswn3    bcal3    vbn vbc vdda 0 binary_cell8
xspare   cells_b  spare_cal half    vbn      vbc      vdda     0        spare_cell

xload    outp     outn     vdda     output_load
cpadp    outp     0        0.5p
cpadn    outn     0        0.5p

vmeas_a  cells_a  sense_a  0
vmeas_b  cells_b  sense_b  0
xsense   sense_a  sense_b  vdda     sense
csense_a sense_a  0        298f     ; array sense_a wiring, extracted
csense_b sense_b  0        237f     ; array sense_b wiring, extracted

* ------------------------------------------------------------------------------
* Trim comparator and sequencer
* ------------------------------------------------------------------------------

xpre     sense_a  sense_b  az       pre_en   pre_p    pre_n    vbn vdda 0 preamp
xcmp     pre_p    pre_n    cmp_clk  cmp      cmp_b    vdda     0        comparator

* cal_one on cell 7 (0111). Inputs change at falling edges of cal_clk.
vcal_clk cal_clk_src 0 pulse(0 {dvdd} 4n 50p 50p 3.95n 8n)
rcal_clk cal_clk_src cal_clk 1k
vrst     rst_src  0        pwl(0 0 9.9n 0 10n {dvdd})
rrst     rst_src  rst_n    1k
vstart   start_src 0       pwl(0 0 16n 0 16.05n {dvdd} 40n {dvdd} 40.05n 0)
rstart   start_src cal_start 1k
rone     dvdd     cal_one  1k
rcell0   dvdd     cal_cell0 1k
rcell1   dvdd     cal_cell1 1k
rcell2   dvdd     cal_cell2 1k
rcell3   0        cal_cell3 1k

xseq     cal_clk  rst_n    cal_start cal_one cal_cell0 cal_cell1 cal_cell2 cal_cell3
+ cmp cal_busy scan_out park0 park1 park2 park3 park4 park5 park6 park7 park8
+ park9 park10 park11 park12 park13 park14 park15 park16 park17 park18 spare_cal
+ half pre_en az cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52
+ trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63
+ trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74
+ dvdd 0 sequencer_cosim

.save v(sense_a) v(sense_b) v(pre_p) v(pre_n) v(cmp) v(cmp_clk) v(az) v(park7)
+ v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(vdda) v(dvdd)
+ i(vmeas_a) i(vmeas_b) i(vdda)

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* Each trial code is set when its auto-zero phase starts and compared 24 ns
* later. The sense difference at the comparator clock is taken against its
* value at the end of the comparison, 8 ns later, while the code still holds.

.control
let first_compare = 76n
let spacing = 32n
let stop = first_compare + 4 * spacing + 16n
tran 20p $&stop
wrdata cal_settle.dat v(sense_a) v(sense_b) v(pre_p) v(pre_n) v(az) v(cmp_clk) v(cmp) v(trim39)
linearize
let step = 20p
let worst = 0
foreach k 0 1 2 3 4
  let at = floor((first_compare + spacing * $k) / step)
  let late = floor((first_compare + spacing * $k + 7.8n) / step)
  let moved = abs((v(sense_a)[late] - v(sense_b)[late]) - (v(sense_a)[at] - v(sense_b)[at])) * 1000
  echo "settle_decision$k = $&moved"
  if moved > worst
    let worst = moved
  end
end
let worst_lsb = worst / 20
echo "settle_mv = $&worst"
echo "settle_lsb = $&worst_lsb"
.endc
.end
