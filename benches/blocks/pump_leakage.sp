* snipslope pump hold leakage on VC, all controls low

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bias.sp
.include cells/pump.sp
.param supply=1.2
.temp 27

* The default gmin of 1 pS would add about 0.5 pA a device terminal, as much as
* the leakage itself.
.option gmin=1e-15

* supplies and the bench bias
vdd vdd 0 {supply}
vbias bias_source 0 0.45
xrbias bias_source vbias 0 rppd w=1u l=4u    $ about 1 kOhm, the bias line's own impedance

* controls held low through kit buffers
xbpreset preset 0 vdd 0 sg13g2_buf_1
xbupc upc 0 vdd 0 sg13g2_buf_1
xbdnc dnc 0 vdd 0 sg13g2_buf_1
xbupf upf 0 vdd 0 sg13g2_buf_1
xbdnf dnf 0 vdd 0 sg13g2_buf_1
xbupt upt 0 vdd 0 sg13g2_buf_1
xbdnt dnt 0 vdd 0 sg13g2_buf_1

* VC held by the bench, whose current is the leakage
vforce vc 0 0.45

xbias vbn vbp vdd 0 bias
xpump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd 0 pump

.control
dc vforce 0.3 0.6 0.15
let leakage_pa = 1e12 * i(vforce)
print v(vc) leakage_pa
.endc

.end
