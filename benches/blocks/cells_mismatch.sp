cells_mismatch unary cell spread, unit and trim unit sigma
* ==============================================================================
* cells_mismatch.sp  Cell array mismatch testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and loads
* ------------------------------------------------------------------------------
.param vl=0.45
vdda    vdda  0  {vdd}
vdvdd   dhigh  0  {dvdd}
vhigh   hi    0  {vdd}
vlow    lo    0  {vl}
iref    vdda  iref  10u
xbias   iref  vbn  vbc  vdda  0  bias
xload   outp  outn  vdda  output_load
xsensea vdda  sense_a  0  rppd  w=2u  l=15u
xsenseb vdda  sense_b  0  rppd  w=2u  l=15u
cpadp   outp  0  0.5p
cpadn   outn  0  0.5p

* ------------------------------------------------------------------------------
* Array at code 135, every trim code 16
* ------------------------------------------------------------------------------
xarray  outp outn sense_a sense_b
+ hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ lo lo lo hi hi hi hi lo 0 0 0 0 0 0
+ 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh
+ 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh
+ 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh 0 0 0 0 dhigh
+ vbn vbc vdda 0 cell_array

* ------------------------------------------------------------------------------
* Thirty unit sources and sixty trim units
* ------------------------------------------------------------------------------
vspread spread 0 0.25
xunit0   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit1   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit2   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit3   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit4   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit5   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit6   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit7   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit8   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit9   spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit10  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit11  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit12  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit13  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit14  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit15  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit16  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit17  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit18  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit19  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit20  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit21  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit22  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit23  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit24  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit25  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit26  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit27  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit28  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xunit29  spread vbn 0 0 sg13_lv_nmos w=14u   l=5.6u ng=8
xtrimu0   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu1   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu2   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu3   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu4   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu5   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu6   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu7   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu8   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu9   spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu10  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu11  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu12  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu13  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu14  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu15  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu16  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu17  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu18  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu19  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu20  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu21  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu22  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu23  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu24  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu25  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu26  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu27  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu28  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu29  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu30  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu31  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu32  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu33  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu34  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu35  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu36  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu37  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu38  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu39  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu40  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu41  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu42  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu43  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu44  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu45  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu46  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu47  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu48  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu49  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu50  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu51  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu52  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu53  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu54  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu55  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu56  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu57  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu58  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1
xtrimu59  spread vbn 0 0 sg13_lv_nmos w=1.75u l=5.6u ng=1

.control
op
let cells = vector(15)
let cells[0] = @n.xarray.xunary0.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary0.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary0.xcal.nsg13_lv_nmos[ids]
let cells[1] = @n.xarray.xunary1.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary1.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary1.xcal.nsg13_lv_nmos[ids]
let cells[2] = @n.xarray.xunary2.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary2.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary2.xcal.nsg13_lv_nmos[ids]
let cells[3] = @n.xarray.xunary3.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary3.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary3.xcal.nsg13_lv_nmos[ids]
let cells[4] = @n.xarray.xunary4.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary4.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary4.xcal.nsg13_lv_nmos[ids]
let cells[5] = @n.xarray.xunary5.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary5.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary5.xcal.nsg13_lv_nmos[ids]
let cells[6] = @n.xarray.xunary6.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary6.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary6.xcal.nsg13_lv_nmos[ids]
let cells[7] = @n.xarray.xunary7.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary7.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary7.xcal.nsg13_lv_nmos[ids]
let cells[8] = @n.xarray.xunary8.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary8.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary8.xcal.nsg13_lv_nmos[ids]
let cells[9] = @n.xarray.xunary9.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary9.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary9.xcal.nsg13_lv_nmos[ids]
let cells[10] = @n.xarray.xunary10.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary10.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary10.xcal.nsg13_lv_nmos[ids]
let cells[11] = @n.xarray.xunary11.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary11.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary11.xcal.nsg13_lv_nmos[ids]
let cells[12] = @n.xarray.xunary12.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary12.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary12.xcal.nsg13_lv_nmos[ids]
let cells[13] = @n.xarray.xunary13.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary13.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary13.xcal.nsg13_lv_nmos[ids]
let cells[14] = @n.xarray.xunary14.xswp.nsg13_lv_nmos[ids] + @n.xarray.xunary14.xswn.nsg13_lv_nmos[ids] + @n.xarray.xunary14.xcal.nsg13_lv_nmos[ids]
let units = vector(30)
let trims = vector(60)
let units[0] = @n.xunit0.nsg13_lv_nmos[ids]
let units[1] = @n.xunit1.nsg13_lv_nmos[ids]
let units[2] = @n.xunit2.nsg13_lv_nmos[ids]
let units[3] = @n.xunit3.nsg13_lv_nmos[ids]
let units[4] = @n.xunit4.nsg13_lv_nmos[ids]
let units[5] = @n.xunit5.nsg13_lv_nmos[ids]
let units[6] = @n.xunit6.nsg13_lv_nmos[ids]
let units[7] = @n.xunit7.nsg13_lv_nmos[ids]
let units[8] = @n.xunit8.nsg13_lv_nmos[ids]
let units[9] = @n.xunit9.nsg13_lv_nmos[ids]
let units[10] = @n.xunit10.nsg13_lv_nmos[ids]
let units[11] = @n.xunit11.nsg13_lv_nmos[ids]
let units[12] = @n.xunit12.nsg13_lv_nmos[ids]
let units[13] = @n.xunit13.nsg13_lv_nmos[ids]
let units[14] = @n.xunit14.nsg13_lv_nmos[ids]
let units[15] = @n.xunit15.nsg13_lv_nmos[ids]
let units[16] = @n.xunit16.nsg13_lv_nmos[ids]
let units[17] = @n.xunit17.nsg13_lv_nmos[ids]
let units[18] = @n.xunit18.nsg13_lv_nmos[ids]
let units[19] = @n.xunit19.nsg13_lv_nmos[ids]
let units[20] = @n.xunit20.nsg13_lv_nmos[ids]
let units[21] = @n.xunit21.nsg13_lv_nmos[ids]
let units[22] = @n.xunit22.nsg13_lv_nmos[ids]
let units[23] = @n.xunit23.nsg13_lv_nmos[ids]
let units[24] = @n.xunit24.nsg13_lv_nmos[ids]
let units[25] = @n.xunit25.nsg13_lv_nmos[ids]
let units[26] = @n.xunit26.nsg13_lv_nmos[ids]
let units[27] = @n.xunit27.nsg13_lv_nmos[ids]
let units[28] = @n.xunit28.nsg13_lv_nmos[ids]
let units[29] = @n.xunit29.nsg13_lv_nmos[ids]
let trims[0] = @n.xtrimu0.nsg13_lv_nmos[ids]
let trims[1] = @n.xtrimu1.nsg13_lv_nmos[ids]
let trims[2] = @n.xtrimu2.nsg13_lv_nmos[ids]
let trims[3] = @n.xtrimu3.nsg13_lv_nmos[ids]
let trims[4] = @n.xtrimu4.nsg13_lv_nmos[ids]
let trims[5] = @n.xtrimu5.nsg13_lv_nmos[ids]
let trims[6] = @n.xtrimu6.nsg13_lv_nmos[ids]
let trims[7] = @n.xtrimu7.nsg13_lv_nmos[ids]
let trims[8] = @n.xtrimu8.nsg13_lv_nmos[ids]
let trims[9] = @n.xtrimu9.nsg13_lv_nmos[ids]
let trims[10] = @n.xtrimu10.nsg13_lv_nmos[ids]
let trims[11] = @n.xtrimu11.nsg13_lv_nmos[ids]
let trims[12] = @n.xtrimu12.nsg13_lv_nmos[ids]
let trims[13] = @n.xtrimu13.nsg13_lv_nmos[ids]
let trims[14] = @n.xtrimu14.nsg13_lv_nmos[ids]
let trims[15] = @n.xtrimu15.nsg13_lv_nmos[ids]
let trims[16] = @n.xtrimu16.nsg13_lv_nmos[ids]
let trims[17] = @n.xtrimu17.nsg13_lv_nmos[ids]
let trims[18] = @n.xtrimu18.nsg13_lv_nmos[ids]
let trims[19] = @n.xtrimu19.nsg13_lv_nmos[ids]
let trims[20] = @n.xtrimu20.nsg13_lv_nmos[ids]
let trims[21] = @n.xtrimu21.nsg13_lv_nmos[ids]
let trims[22] = @n.xtrimu22.nsg13_lv_nmos[ids]
let trims[23] = @n.xtrimu23.nsg13_lv_nmos[ids]
let trims[24] = @n.xtrimu24.nsg13_lv_nmos[ids]
let trims[25] = @n.xtrimu25.nsg13_lv_nmos[ids]
let trims[26] = @n.xtrimu26.nsg13_lv_nmos[ids]
let trims[27] = @n.xtrimu27.nsg13_lv_nmos[ids]
let trims[28] = @n.xtrimu28.nsg13_lv_nmos[ids]
let trims[29] = @n.xtrimu29.nsg13_lv_nmos[ids]
let trims[30] = @n.xtrimu30.nsg13_lv_nmos[ids]
let trims[31] = @n.xtrimu31.nsg13_lv_nmos[ids]
let trims[32] = @n.xtrimu32.nsg13_lv_nmos[ids]
let trims[33] = @n.xtrimu33.nsg13_lv_nmos[ids]
let trims[34] = @n.xtrimu34.nsg13_lv_nmos[ids]
let trims[35] = @n.xtrimu35.nsg13_lv_nmos[ids]
let trims[36] = @n.xtrimu36.nsg13_lv_nmos[ids]
let trims[37] = @n.xtrimu37.nsg13_lv_nmos[ids]
let trims[38] = @n.xtrimu38.nsg13_lv_nmos[ids]
let trims[39] = @n.xtrimu39.nsg13_lv_nmos[ids]
let trims[40] = @n.xtrimu40.nsg13_lv_nmos[ids]
let trims[41] = @n.xtrimu41.nsg13_lv_nmos[ids]
let trims[42] = @n.xtrimu42.nsg13_lv_nmos[ids]
let trims[43] = @n.xtrimu43.nsg13_lv_nmos[ids]
let trims[44] = @n.xtrimu44.nsg13_lv_nmos[ids]
let trims[45] = @n.xtrimu45.nsg13_lv_nmos[ids]
let trims[46] = @n.xtrimu46.nsg13_lv_nmos[ids]
let trims[47] = @n.xtrimu47.nsg13_lv_nmos[ids]
let trims[48] = @n.xtrimu48.nsg13_lv_nmos[ids]
let trims[49] = @n.xtrimu49.nsg13_lv_nmos[ids]
let trims[50] = @n.xtrimu50.nsg13_lv_nmos[ids]
let trims[51] = @n.xtrimu51.nsg13_lv_nmos[ids]
let trims[52] = @n.xtrimu52.nsg13_lv_nmos[ids]
let trims[53] = @n.xtrimu53.nsg13_lv_nmos[ids]
let trims[54] = @n.xtrimu54.nsg13_lv_nmos[ids]
let trims[55] = @n.xtrimu55.nsg13_lv_nmos[ids]
let trims[56] = @n.xtrimu56.nsg13_lv_nmos[ids]
let trims[57] = @n.xtrimu57.nsg13_lv_nmos[ids]
let trims[58] = @n.xtrimu58.nsg13_lv_nmos[ids]
let trims[59] = @n.xtrimu59.nsg13_lv_nmos[ids]
let cell_mean_ua = mean(cells)*1e6
let cell_sigma_pct = 100*sqrt(mean((cells - mean(cells))^2))/mean(cells)
let cell_spread_pct = 100*(vecmax(cells) - vecmin(cells))/mean(cells)
let unit_sigma_pct = 100*sqrt(mean((units - mean(units))^2))/mean(units)
let trim_unit_sigma_pct = 100*sqrt(mean((trims - mean(trims))^2))/mean(trims)
print cell_mean_ua cell_sigma_pct cell_spread_pct unit_sigma_pct trim_unit_sigma_pct
.endc
.end
