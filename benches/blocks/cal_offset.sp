cal_offset  Preamp and comparator offset referred to the sense nodes

* ==============================================================================
* cal_offset.sp  Trim comparator offset referred to the sense nodes
* ==============================================================================

.param common=0.88

vdda     vdda     0        {vdd}
vdvdd    dvdd     0        {dvdd}
* 10 uA through 100 Mohm and 1 pF, as at the macro pin. A bare current source
* into the bias diode stopped one slow sample with a time step too small.
iref     vdda     iref     10u
riref    iref     vdda     100meg
ciref    iref     0        1p
xbias    iref     vbn      vbc      vdda     0        bias

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------
* One decision every 32 ns as the sequencer runs them: auto-zero for 16 ns,
* 8 ns wait, comparator clock for 8 ns. The input difference moves at the
* start of each auto-zero phase, from -3 mV up to +3 mV in 0.15 mV steps and
* back down, 41 decisions each way. The sense pair's 2 kohm rppd resistors
* are the source impedance.

ven      en       0        {dvdd}
vaz      az       0        pulse(0 {dvdd} 0 50p 50p 15.95n 32n)
vclk     cmp_clk  0        pulse(0 {dvdd} 24n 50p 50p 7.95n 32n)
vcommon  common   0        {common}
vramp    ramp     0        pwl(0 -3m 1312n 3m 2624n -3m)
einp     inp_src  common   ramp     0        0.5
einn     inn_src  common   ramp     0        -0.5
rinp     inp_src  inp      2k
rinn     inn_src  inn      2k

xpre     inp      inn      az       en       outp     outn     vbn  vdda  0  preamp
xcmp     outp     outn     cmp_clk  q        qb       vdda     0        comparator
cq       q        0        5f       ; estimated wire load
cqb      qb       0        5f       ; estimated wire load

.option method=gear reltol=1e-4
.save v(q) v(ramp) v(xpre.vcm) v(outp) v(outn)

.control
tran 0.5n 2624n
wrdata cal_offset.dat v(q) v(ramp) v(xpre.vcm)
rusage time
.endc
.end
