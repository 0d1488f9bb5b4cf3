* snipslope shared bias, supply current and line voltages

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells/bias.sp
.param supply=1.2
.temp 27
.option method=gear reltol=1e-4

* The supply ramps up so the operating point is reached from power-up, as the
* bias has no start-up circuit of its own.
vdd vdd 0 pwl(0 0 1u {supply})

xbias vbn vbp vdd 0 bias

.control
save i(vdd) v(vdd) v(vbn) v(vbp)
tran 10n 10u
meas tran supply avg i(vdd) from=9u to=10u
meas tran line_vbn avg v(vbn) from=9u to=10u
meas tran line_vbp avg v(vbp) from=9u to=10u
meas tran line_vdd avg v(vdd) from=9u to=10u
let bias_supply_ua = -1e6 * supply
let vbn_v = line_vbn
let vsg_vbp_v = line_vdd - line_vbp
print bias_supply_ua vbn_v vsg_vbp_v
.endc

.end
