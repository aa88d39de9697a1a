* switching_decoder.sp  Synthesised decoder at 1 GHz through both registers

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------------------------
vdvdd    dvdd   0 {dvdd}
vclk     clksrc 0 pulse(0 {dvdd} 0.975n 50p 50p 450p 1n)
rclk     clksrc clkin 500
xclkbuf  clk    clkin dvdd 0 sg13g2_buf_4
vrst     rst_n  0 pwl(0 0 0.3n 0 0.35n {dvdd})

* ------------------------------------------------------------------------------
* Codes 0 255 128 127 16 1 240 85, one per period, changing mid-period
* ------------------------------------------------------------------------------
vd0   dsrc0 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0 5.50n 0 5.55n {dvdd} 6.50n {dvdd} 6.55n 0 7.50n 0 7.55n {dvdd})
rd0   dsrc0 d0 500
vd1   dsrc1 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0)
rd1   dsrc1 d1 500
vd2   dsrc2 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0 7.50n 0 7.55n {dvdd})
rd2   dsrc2 d2 500
vd3   dsrc3 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0)
rd3   dsrc3 d3 500
vd4   dsrc4 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 5.50n {dvdd} 5.55n 0 6.50n 0 6.55n {dvdd})
rd4   dsrc4 d4 500
vd5   dsrc5 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0 6.50n 0 6.55n {dvdd} 7.50n {dvdd} 7.55n 0)
rd5   dsrc5 d5 500
vd6   dsrc6 0 pwl(0 0 1.50n 0 1.55n {dvdd} 2.50n {dvdd} 2.55n 0 3.50n 0 3.55n {dvdd} 4.50n {dvdd} 4.55n 0 6.50n 0 6.55n {dvdd})
rd6   dsrc6 d6 500
vd7   dsrc7 0 pwl(0 0 1.50n 0 1.55n {dvdd} 3.50n {dvdd} 3.55n 0 6.50n 0 6.55n {dvdd} 7.50n {dvdd} 7.55n 0)
rd7   dsrc7 d7 500

* ------------------------------------------------------------------------------
* Decoder, each output loaded by a latch driver input and 50 um of wire
* ------------------------------------------------------------------------------
xdut clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 ub8 ub9 ub10 ub11 ub12 ub13 ub14 b0 b1 b2 b3 bb0 bb1 bb2 bb3 dvdd 0 decoder
cloadu0   u0   0 10f
cloadu1   u1   0 10f
cloadu2   u2   0 10f
cloadu3   u3   0 10f
cloadu4   u4   0 10f
cloadu5   u5   0 10f
cloadu6   u6   0 10f
cloadu7   u7   0 10f
cloadu8   u8   0 10f
cloadu9   u9   0 10f
cloadu10  u10  0 10f
cloadu11  u11  0 10f
cloadu12  u12  0 10f
cloadu13  u13  0 10f
cloadu14  u14  0 10f
cloadub0  ub0  0 10f
cloadub1  ub1  0 10f
cloadub2  ub2  0 10f
cloadub3  ub3  0 10f
cloadub4  ub4  0 10f
cloadub5  ub5  0 10f
cloadub6  ub6  0 10f
cloadub7  ub7  0 10f
cloadub8  ub8  0 10f
cloadub9  ub9  0 10f
cloadub10 ub10 0 10f
cloadub11 ub11 0 10f
cloadub12 ub12 0 10f
cloadub13 ub13 0 10f
cloadub14 ub14 0 10f
cloadb0   b0   0 10f
cloadb1   b1   0 10f
cloadb2   b2   0 10f
cloadb3   b3   0 10f
cloadbb0  bb0  0 10f
cloadbb1  bb1  0 10f
cloadbb2  bb2  0 10f
cloadbb3  bb3  0 10f

.control
tran 5p 10.5n
let half = v(dvdd)[1]/2
let codes = vector(8)
compose codes values 0 255 128 127 16 1 240 85
let errors = 0
let index = 0
while index < 8
  let code = codes[index]
  let tsample = (index + 2.9)*1e-9
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    meas tran level_u find v(u$bit) at=$&tsample
    meas tran level_ub find v(ub$bit) at=$&tsample
    let expect = floor(code/16) gt $bit
    let errors = errors + abs((level_u gt half) - expect) + abs((level_ub gt half) + expect - 1)
  end
  foreach bit 0 1 2 3
    meas tran level_b find v(b$bit) at=$&tsample
    meas tran level_bb find v(bb$bit) at=$&tsample
    let expect = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
    let errors = errors + abs((level_b gt half) - expect) + abs((level_bb gt half) + expect - 1)
  end
  let index = index + 1
end
echo "errors = $&errors"

* Retiming edge of code 255 at 3 ns
meas tran t_edge when v(clk)=$&half rise=3
meas tran t_u14  when v(u14)=$&half rise=1
meas tran t_ub14 when v(ub14)=$&half fall=1
meas tran t_b0   when v(b0)=$&half rise=1
let u_delay_ps = (t_u14 - t_edge)*1e12
let ub_delay_ps = (t_ub14 - t_edge)*1e12
let b_delay_ps = (t_b0 - t_edge)*1e12
echo "u_delay_ps = $&u_delay_ps"
echo "ub_delay_ps = $&ub_delay_ps"
echo "b_delay_ps = $&b_delay_ps"
write decoder.raw v(clk) v(u0) v(u7) v(u14) v(ub7) v(b0) v(bb0) v(b3)
.endc
.end
