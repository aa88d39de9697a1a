cal_offset  Preamp and comparator offset referred to the sense nodes

* ==============================================================================
* cal_offset.sp  Trim comparator offset referred to the sense nodes
* ==============================================================================

vdda     vdda     0        {vdd}
vdvdd    dvdd     0        {dvdd}
* 10 uA through 100 Mohm and 1 pF, as at the macro pin. A bare current source
* into the bias diode stopped one slow sample with a time step too small.
iref     vdda     iref     10u
riref    iref     vdda     100meg
ciref    iref     0        1p
xbias    iref     vbn      vbc      vdda     0        bias

* ------------------------------------------------------------------------------
* Sense nodes
* ------------------------------------------------------------------------------
* The cell and the reference sink 160 uA each through the sense pair, with the
* wiring of the drawn array (298 fF and 237 fF in its extraction). stair moves
* the two sinks apart by 0.5 uA per mV of stair, which is 1 mV across 2 kohm.

xsense   sense_a  sense_b  vdda     sense
isink_a  sense_a  0        160u
isink_b  sense_b  0        160u
gstep_a  sense_a  0        stair    0        0.25m
gstep_b  sense_b  0        stair    0        -0.25m
cwire_a  sense_a  0        298f     ; array sense_a wiring, extracted
cwire_b  sense_b  0        237f     ; array sense_b wiring, extracted

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* One decision every 32 ns as the sequencer runs them: auto-zero for 16 ns,
* 8 ns wait, comparator clock for 8 ns. stair steps at the start of each
* auto-zero phase, from -2 mV up to +2 mV in 0.1 mV steps and back down, 41
* decisions each way.

ven      en       0        {dvdd}
vaz      az       0        pulse(0 {dvdd} 0 50p 50p 15.95n 32n)
vclk     cmp_clk  0        pulse(0 {dvdd} 24n 50p 50p 7.95n 32n)
vstair   stair    0        pwl(
+ 0 -2m 32n -2m 32.05n -1.9m 64n -1.9m 64.05n -1.8m 96n -1.8m 96.05n -1.7m
+ 128n -1.7m 128.05n -1.6m 160n -1.6m 160.05n -1.5m 192n -1.5m 192.05n -1.4m
+ 224n -1.4m 224.05n -1.3m 256n -1.3m 256.05n -1.2m 288n -1.2m 288.05n -1.1m
+ 320n -1.1m 320.05n -1m 352n -1m 352.05n -0.9m 384n -0.9m 384.05n -0.8m
+ 416n -0.8m 416.05n -0.7m 448n -0.7m 448.05n -0.6m 480n -0.6m 480.05n -0.5m
+ 512n -0.5m 512.05n -0.4m 544n -0.4m 544.05n -0.3m 576n -0.3m 576.05n -0.2m
+ 608n -0.2m 608.05n -0.1m 640n -0.1m 640.05n 0m 672n 0m 672.05n 0.1m
+ 704n 0.1m 704.05n 0.2m 736n 0.2m 736.05n 0.3m 768n 0.3m 768.05n 0.4m
+ 800n 0.4m 800.05n 0.5m 832n 0.5m 832.05n 0.6m 864n 0.6m 864.05n 0.7m
+ 896n 0.7m 896.05n 0.8m 928n 0.8m 928.05n 0.9m 960n 0.9m 960.05n 1m
+ 992n 1m 992.05n 1.1m 1024n 1.1m 1024.05n 1.2m 1056n 1.2m 1056.05n 1.3m
+ 1088n 1.3m 1088.05n 1.4m 1120n 1.4m 1120.05n 1.5m 1152n 1.5m 1152.05n 1.6m
+ 1184n 1.6m 1184.05n 1.7m 1216n 1.7m 1216.05n 1.8m 1248n 1.8m 1248.05n 1.9m
+ 1280n 1.9m 1280.05n 2m 1312n 2m 1312.05n 2m 1344n 2m 1344.05n 1.9m
+ 1376n 1.9m 1376.05n 1.8m 1408n 1.8m 1408.05n 1.7m 1440n 1.7m 1440.05n 1.6m
+ 1472n 1.6m 1472.05n 1.5m 1504n 1.5m 1504.05n 1.4m 1536n 1.4m 1536.05n 1.3m
+ 1568n 1.3m 1568.05n 1.2m 1600n 1.2m 1600.05n 1.1m 1632n 1.1m 1632.05n 1m
+ 1664n 1m 1664.05n 0.9m 1696n 0.9m 1696.05n 0.8m 1728n 0.8m 1728.05n 0.7m
+ 1760n 0.7m 1760.05n 0.6m 1792n 0.6m 1792.05n 0.5m 1824n 0.5m 1824.05n 0.4m
+ 1856n 0.4m 1856.05n 0.3m 1888n 0.3m 1888.05n 0.2m 1920n 0.2m 1920.05n 0.1m
+ 1952n 0.1m 1952.05n 0m 1984n 0m 1984.05n -0.1m 2016n -0.1m 2016.05n -0.2m
+ 2048n -0.2m 2048.05n -0.3m 2080n -0.3m 2080.05n -0.4m
+ 2112n -0.4m 2112.05n -0.5m 2144n -0.5m 2144.05n -0.6m
+ 2176n -0.6m 2176.05n -0.7m 2208n -0.7m 2208.05n -0.8m
+ 2240n -0.8m 2240.05n -0.9m 2272n -0.9m 2272.05n -1m 2304n -1m 2304.05n -1.1m
+ 2336n -1.1m 2336.05n -1.2m 2368n -1.2m 2368.05n -1.3m
+ 2400n -1.3m 2400.05n -1.4m 2432n -1.4m 2432.05n -1.5m
+ 2464n -1.5m 2464.05n -1.6m 2496n -1.6m 2496.05n -1.7m
+ 2528n -1.7m 2528.05n -1.8m 2560n -1.8m 2560.05n -1.9m 2592n -1.9m 2592.05n -2m)

xpre     sense_a  sense_b  az       en       outp     outn     vbn  vdda  0  preamp
xcmp     outp     outn     cmp_clk  q        qb       vdda     0        comparator
cq       q        0        5f       ; estimated wire load
cqb      qb       0        5f       ; estimated wire load

.option method=gear reltol=1e-4
.save v(q) v(sense_a) v(sense_b) v(xpre.vcm) v(outp) v(outn)

.control
tran 0.5n 2624n
let input = v(sense_a) - v(sense_b)
wrdata cal_offset.dat v(q) input v(xpre.vcm)
rusage time
.endc
.end
