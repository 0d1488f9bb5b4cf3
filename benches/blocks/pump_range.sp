* snipslope pump steps of every leg with VC started at 0.2, 0.45 and 0.7 V

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/pump.sp
.param supply=1.2
.temp 27
.param start=0.45
.option method=gear reltol=1e-4

* supplies and the bench bias
* The bias source sits at the start value while PRESET is high and returns to
* 0.45 V before the first pulse, which leaves VC at the start value.
vdd vdd 0 {supply}
vbias bias_source 0 pwl(0 {start} 100n {start} 150n 0.45)
xrbias bias_source vbias 0 rppd w=1u l=4u    $ about 1 kOhm, the bias line's own impedance

* controls, one 10 ns clock each, through kit buffers
vpreset preset_source 0 pwl(0 {supply} 100n {supply} 100.1n 0)
vupc upc_source 0 pwl(0 0 200n 0 200.1n {supply} 210n {supply} 210.1n 0)
vdnc dnc_source 0 pwl(0 0 300n 0 300.1n {supply} 310n {supply} 310.1n 0)
vupf upf_source 0 pwl(0 0 400n 0 400.1n {supply} 410n {supply} 410.1n 0)
vdnf dnf_source 0 pwl(0 0 500n 0 500.1n {supply} 510n {supply} 510.1n 0)
vupt upt_source 0 pwl(0 0 600n 0 600.1n {supply} 610n {supply} 610.1n 0)
vdnt dnt_source 0 pwl(0 0 700n 0 700.1n {supply} 710n {supply} 710.1n 0)
xbpreset preset preset_source vdd 0 sg13g2_buf_1
xbupc upc upc_source vdd 0 sg13g2_buf_1
xbdnc dnc dnc_source vdd 0 sg13g2_buf_1
xbupf upf upf_source vdd 0 sg13g2_buf_1
xbdnf dnf dnf_source vdd 0 sg13g2_buf_1
xbupt upt upt_source vdd 0 sg13g2_buf_1
xbdnt dnt dnt_source vdd 0 sg13g2_buf_1

* device under test
xbias vbn vbp vdd 0 bias
xpump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd 0 pump

.control
save v(vc)
foreach value 0.2 0.45 0.7
  alterparam start = $value
  reset
  tran 50p 800n
  meas tran vc0 find v(vc) at=190n
  meas tran vc1 find v(vc) at=290n
  meas tran vc2 find v(vc) at=390n
  meas tran vc3 find v(vc) at=490n
  meas tran vc4 find v(vc) at=590n
  meas tran vc5 find v(vc) at=690n
  meas tran vc6 find v(vc) at=790n
  let vc_start = vc0
  let coarse_up_mv = 1e3 * (vc1 - vc0)
  let coarse_down_mv = 1e3 * (vc1 - vc2)
  let fine_up_mv = 1e3 * (vc3 - vc2)
  let fine_down_mv = 1e3 * (vc3 - vc4)
  let trim_up_mv = 1e3 * (vc5 - vc4)
  let trim_down_mv = 1e3 * (vc5 - vc6)
  print vc_start coarse_up_mv coarse_down_mv fine_up_mv fine_down_mv trim_up_mv trim_down_mv
end
.endc

.end
