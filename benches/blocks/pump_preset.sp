* snipslope pump preset from an empty hold capacitor

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/pump.sp
.param supply=1.2
.temp 27
.option method=gear reltol=1e-4
.ic v(vc)=0

* supplies and the bench bias
vdd vdd 0 {supply}
vbias bias_source 0 0.45
xrbias bias_source vbias 0 rppd w=1u l=4u    $ about 1 kOhm, the bias line's own impedance

* PRESET for one reset clock and 16 more, the shortest the sequencer gives
vpreset preset_source 0 pwl(0 {supply} 170n {supply} 170.1n 0)
xbpreset preset preset_source vdd 0 sg13g2_buf_1
xbupc upc 0 vdd 0 sg13g2_buf_1
xbdnc dnc 0 vdd 0 sg13g2_buf_1
xbupf upf 0 vdd 0 sg13g2_buf_1
xbdnf dnf 0 vdd 0 sg13g2_buf_1
xbupt upt 0 vdd 0 sg13g2_buf_1
xbdnt dnt 0 vdd 0 sg13g2_buf_1

xbias vbn vbp vdd 0 bias
xpump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd 0 pump

.control
save v(vc) v(vbias)
tran 50p 250n
meas tran held find v(vc) at=169n
meas tran bias_line find v(vbias) at=169n
meas tran released find v(vc) at=250n
let preset_error_mv = 1e3 * (held - bias_line)
let release_step_mv = 1e3 * (released - held)
print preset_error_mv release_step_mv
.endc

.end
