* snipslope pump step, fine and trim legs up and down

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/pump.sp
.param supply=1.2
.temp 27
.option method=gear reltol=1e-4

* supplies and the bench bias
vdd vdd 0 {supply}
vbias bias_source 0 0.45
xrbias bias_source vbias 0 rppd w=1u l=4u    $ about 1 kOhm, the bias line's own impedance

* controls, one 10 ns clock each, through kit buffers
vpreset preset_source 0 pwl(0 {supply} 100n {supply} 100.1n 0)
vupf upf_source 0 pwl(0 0 200n 0 200.1n {supply} 210n {supply} 210.1n 0)
vdnf dnf_source 0 pwl(0 0 300n 0 300.1n {supply} 310n {supply} 310.1n 0)
vupt upt_source 0 pwl(0 0 400n 0 400.1n {supply} 410n {supply} 410.1n 0)
vdnt dnt_source 0 pwl(0 0 500n 0 500.1n {supply} 510n {supply} 510.1n 0)
xbpreset preset preset_source vdd 0 sg13g2_buf_1
xbupf upf upf_source vdd 0 sg13g2_buf_1
xbdnf dnf dnf_source vdd 0 sg13g2_buf_1
xbupt upt upt_source vdd 0 sg13g2_buf_1
xbdnt dnt dnt_source vdd 0 sg13g2_buf_1
xbupc upc 0 vdd 0 sg13g2_buf_1
xbdnc dnc 0 vdd 0 sg13g2_buf_1

* device under test
xbias vbn vbp vdd 0 bias
xpump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd 0 pump

.control
save v(vc)
tran 50p 600n
meas tran vc_start find v(vc) at=190n
meas tran vc_fine_up find v(vc) at=290n
meas tran vc_fine_down find v(vc) at=390n
meas tran vc_trim_up find v(vc) at=490n
meas tran vc_trim_down find v(vc) at=590n

let fine_up_mv = 1e3 * (vc_fine_up - vc_start)
let fine_down_mv = 1e3 * (vc_fine_up - vc_fine_down)
let trim_up_mv = 1e3 * (vc_trim_up - vc_fine_down)
let trim_down_mv = 1e3 * (vc_trim_up - vc_trim_down)
let fine_mismatch_pct = 200 * (fine_up_mv - fine_down_mv) / (fine_up_mv + fine_down_mv)
let trim_mismatch_pct = 200 * (trim_up_mv - trim_down_mv) / (trim_up_mv + trim_down_mv)
print fine_up_mv fine_down_mv trim_up_mv trim_down_mv
print fine_mismatch_pct trim_mismatch_pct
.endc

.end
