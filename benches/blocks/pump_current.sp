* snipslope pump leg currents into VC held at 0.45 V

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

* each control high for 200 ns in turn, through kit buffers
vupc upc_source 0 pwl(0 0 200n 0 200.1n {supply} 400n {supply} 400.1n 0)
vdnc dnc_source 0 pwl(0 0 400n 0 400.1n {supply} 600n {supply} 600.1n 0)
vupf upf_source 0 pwl(0 0 600n 0 600.1n {supply} 800n {supply} 800.1n 0)
vdnf dnf_source 0 pwl(0 0 800n 0 800.1n {supply} 1000n {supply} 1000.1n 0)
vupt upt_source 0 pwl(0 0 1000n 0 1000.1n {supply} 1200n {supply} 1200.1n 0)
vdnt dnt_source 0 pwl(0 0 1200n 0 1200.1n {supply} 1400n {supply} 1400.1n 0)
xbpreset preset 0 vdd 0 sg13g2_buf_1
xbupc upc upc_source vdd 0 sg13g2_buf_1
xbdnc dnc dnc_source vdd 0 sg13g2_buf_1
xbupf upf upf_source vdd 0 sg13g2_buf_1
xbdnf dnf dnf_source vdd 0 sg13g2_buf_1
xbupt upt upt_source vdd 0 sg13g2_buf_1
xbdnt dnt dnt_source vdd 0 sg13g2_buf_1

* VC held by the bench
vforce vc 0 0.45

xbias vbn vbp vdd 0 bias
xpump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd 0 pump

.control
save i(vforce) i(vdd)
tran 1n 1400n
meas tran coarse_up avg i(vforce) from=300n to=400n
meas tran coarse_down avg i(vforce) from=500n to=600n
meas tran fine_up avg i(vforce) from=700n to=800n
meas tran fine_down avg i(vforce) from=900n to=1000n
meas tran trim_up avg i(vforce) from=1100n to=1200n
meas tran trim_down avg i(vforce) from=1300n to=1400n
meas tran supply_idle avg i(vdd) from=100n to=200n
let coarse_up_na = 1e9 * coarse_up
let coarse_down_na = -1e9 * coarse_down
let fine_up_na = 1e9 * fine_up
let fine_down_na = -1e9 * fine_down
let trim_up_na = 1e9 * trim_up
let trim_down_na = -1e9 * trim_down
let idle_supply_ua = -1e6 * supply_idle
print coarse_up_na coarse_down_na fine_up_na fine_down_na trim_up_na trim_down_na idle_supply_ua
.endc

.end
