* comparator delay, first-stage time, kickback and supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/comparator.sp

.param vsup=1.2
.temp 27
.param vb=0.45
.csparam half={vsup/2}
.csparam vsup_v={vsup}
.csparam step_v={step}
* 2 mV at the column, about 0.9 mV at the gate
.param step=2m

* supplies
vsup_cmp vdd_cmp 0 {vsup}
vsup_drv vdd 0 {vsup}
vgnd vss 0 0

* bias and hold capacitor
vbias_src vbias_in 0 {vb}
xr_bias vbias_in vbias vss rppd w=0.5u l=20u
xc_bias vbias vss cap_cmim w=25.8u l=25.8u
vvc_src vc_in 0 {vb}
xr_vc vc_in vc vss rppd w=0.5u l=20u
xc_hold vc vss cap_cmim w=25.8u l=25.8u

* ramp and column through their source resistance
vramp ramp_step 0 pwl(0 0.5 21n 0.5 21.1n {0.5+step} 26n {0.5+step} 26.1n {0.5-step}
+ 36n {0.5-step} 36.1n {0.5+step} 46n {0.5+step} 46.1n {0.5-step}
+ 56n {0.5-step} 56.1n {0.5+step} 66n {0.5+step} 66.1n {0.5-step}
+ 76n {0.5-step} 76.1n {0.5+step} 86n {0.5+step} 86.1n {0.5-step}
+ 96n {0.5-step} 96.1n {0.5+step})
* The trip source adds the column trip found below once the sample opens.
vtrip ramp_in ramp_step pulse(0 0 20.5n 0.1n 0.1n 1u 2u)
xr_ramp ramp_in ramp vss rppd w=0.5u l=0.5u
vcol col_in 0 0.5
xr_col col_in col vss rppd w=0.5u l=0.5u
xc_ramp_line ramp vss cap_cmim w=25.8u l=25.8u
xc_col_line col vss cap_cmim w=25.8u l=25.8u

* input network
xc_ramp ramp gp cap_cmim w=10u l=10u
xc_col col gp cap_cmim w=10u l=10u
xc_gn gn vss cap_cmim w=14.14u l=14.14u
xm_swp gp sample vbias vss sg13_lv_nmos w=0.45u l=0.3u
xm_swn gn sample vbias vss sg13_lv_nmos w=0.45u l=0.3u

* clock and sample through kit cells
* The clock starts after the sample opens, as CMP_EN is low while sampling.
vclk clk_in 0 pulse(0 {vsup} 22n 0.1n 0.1n 4.9n 10n)
xclk clkc clk_in vdd vss sg13g2_buf_2
vsam sam_in 0 pwl(0 {vsup} 20n {vsup} 20.1n 0)
xsam sample sam_in vdd vss sg13g2_buf_2

* device under test and its load
x1 gp gn vc vbias sample clkc sample dec vdd_cmp vss comparator
xload dec_b dec vdd vss sg13g2_inv_1
xc_load dec vss cap_cmim w=2.2u l=2.2u

.option method=gear reltol=1e-4
.control
save v(dec)

* trip search on the first compare after the sample
set lo = -0.1
set hi = 0.1
repeat 14
  let s = ($lo + $hi)/2
  alter @vtrip[pulse] = [ 0 $&s 20.5n 0.1n 0.1n 1u 2u ]
  tran 10p 25n
  meas tran decv find v(dec) at=25n
  if decv > $&half
    set hi = "$&s"
  else
    set lo = "$&s"
  end
  destroy all
end
let trip = ($lo + $hi)/2 + $&step_v
echo "column trip mV $&trip"

* compares at the trip plus and minus the step
alter @vtrip[pulse] = [ 0 $&trip 20.5n 0.1n 0.1n 1u 2u ]
save v(clkc) v(dec) v(gp) v(gn) v(x1.dip) v(x1.din) i(vsup_cmp) v(sample)
tran 5p 105n

meas tran od_rise find v(gp) at=21.9n
meas tran gn_rise find v(gn) at=21.9n
let od1 = (od_rise - gn_rise)*1e3
meas tran od_fall find v(gp) at=31.9n
meas tran gn_fall find v(gn) at=31.9n
let od2 = (od_fall - gn_fall)*1e3
meas tran t_rise trig v(clkc) val=$&half td=21n rise=1 targ v(dec) val=$&half td=21n rise=1
meas tran t_fall trig v(clkc) val=$&half td=31n rise=1 targ v(dec) val=$&half td=31n fall=1
meas tran s1_rise_p trig v(clkc) val=$&half td=21n rise=1 targ v(x1.dip) val=$&half td=21n rise=1
meas tran s1_rise_n trig v(clkc) val=$&half td=21n rise=1 targ v(x1.din) val=$&half td=21n rise=1
meas tran s1_fall_p trig v(clkc) val=$&half td=31n rise=1 targ v(x1.dip) val=$&half td=31n rise=1
meas tran s1_fall_n trig v(clkc) val=$&half td=31n rise=1 targ v(x1.din) val=$&half td=31n rise=1
meas tran gp_min min v(gp) from=21.95n to=25.9n
meas tran gp_max max v(gp) from=21.95n to=25.9n
let kick_gp = (gp_max - od_rise)*1e3
let dif = v(gp) - v(gn)
meas tran dif_min min dif from=21.95n to=25.9n
meas tran dif_max max dif from=21.95n to=25.9n
let kick_dif = max(dif_max - od_rise + gn_rise, od_rise - gn_rise - dif_min)*1e3
let od_gate = (od1 - od2)/2
let trip_gate = (od1 + od2)/2
meas tran i_avg avg i(vsup_cmp) from=21.5n to=101.5n
let p_uw = -i_avg*$&vsup_v*1e6
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let s1_rise_ns = min(s1_rise_p, s1_rise_n)*1e9
let s1_fall_ns = min(s1_fall_p, s1_fall_n)*1e9
print trip_gate od_gate t_rise_ns t_fall_ns s1_rise_ns s1_fall_ns kick_gp kick_dif p_uw
.endc
.end
