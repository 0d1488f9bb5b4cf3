* comparator delay: clock to DEC at 2 mV column overdrive either side of its own trip
.include ../cells/sampler.sp

.param vb=0.45 step=2m
.csparam half={vdd/2}
.csparam step_v={step}

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* bias and VC through the bias block's resistance, each on its hold capacitor
vbias_src vbias_in 0 {vb}
xr_bias vbias_in vbias vss rppd w=0.5u l=20u
xc_bias vbias vss cap_cmim w=25.8u l=25.8u
vvc_src vc_in 0 {vb}
xr_vc vc_in vc vss rppd w=0.5u l=20u
xc_hold vc vss cap_cmim w=25.8u l=25.8u

* ramp and column lines through their source resistance
* The trip source moves the ramp once SAMPLE has opened, by the input that the control section chooses.
vramp ramp_in 0 0.5
vtrip ramp_at ramp_in pwl(0 0 20.5n 0 20.6n 0)
xr_ramp ramp_at ramp vss rppd w=0.5u l=0.5u
vcol col_in 0 0.5
xr_col col_in col vss rppd w=0.5u l=0.5u
xc_ramp_line ramp vss cap_cmim w=25.8u l=25.8u
xc_col_line col vss cap_cmim w=25.8u l=25.8u

* input network of the column
xsampler ramp col vbias sample gp gn vss sampler

* sample and clock through kit cells, each driven through 1 kohm
* The clock starts after SAMPLE opens, as CMP_EN is low while sampling.
vsam sam_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rsam sam_src sam_in 1k
xsam sample sam_in vdd vss sg13g2_buf_2
vclk clk_src 0 pulse(0 {vdd} 22n 100p 100p 4.9n 10n)
rclk clk_src clk_in 1k
xclk clkc clk_in vdd vss sg13g2_buf_2

* device under test, its clear from SAMPLE as in the column logic
x1 gp gn vc vbias sample clkc sample dec vdd vss comparator

* next stage on DEC, about 10 fF
xload dec_b dec vdd vss sg13g2_inv_1
xc_load dec vss cap_cmim w=2.2u l=2.2u
xc_next dec_b vss cap_cmim w=2.2u l=2.2u

.control
set num_threads=1
save v(dec)

* trip search on the first compare after the sample, column-referred
set lo = -0.05
set hi = 0.05
repeat 12
  let s = ($lo + $hi)/2
  alter @vtrip[pwl] = [ 0 0 20.5n 0 20.6n $&s ]
  tran 10p 26.5n
  meas tran decv find v(dec) at=26.5n
  if decv > $&half
    set hi = "$&s"
  else
    set lo = "$&s"
  end
  destroy all
end
let trip = ($lo + $hi)/2
let inside = abs($lo + 0.05) gt 1e-6 and abs($hi - 0.05) gt 1e-6

* the compare at 22 ns sees the trip plus the step, the one at 32 ns the trip minus the step
let above = trip + step_v
let below = trip - step_v
alter @vtrip[pwl] = [ 0 0 20.5n 0 20.6n $&above 26n $&above 26.1n $&below ]
save v(clkc) v(dec) v(gp) v(gn)
tran 5p 36n

meas tran gp_rise find v(gp) at=21.95n
meas tran gn_rise find v(gn) at=21.95n
meas tran gp_fall find v(gp) at=31.95n
meas tran gn_fall find v(gn) at=31.95n
meas tran t_rise trig v(clkc) val=$&half td=21n rise=1 targ v(dec) val=$&half td=21n rise=1
meas tran t_fall trig v(clkc) val=$&half td=31n rise=1 targ v(dec) val=$&half td=31n fall=1
let trip_mv = trip*1e3
let gate_overdrive_mv = ((gp_rise - gn_rise) - (gp_fall - gn_fall))/2*1e3
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
let clock_to_output_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let clock_to_output_ns = delay_fall_ns
end
* A trip at the edge of the search window prints no delay, so the row fails.
if inside
  print trip_mv gate_overdrive_mv delay_rise_ns delay_fall_ns clock_to_output_ns
else
  echo "trip outside the search window of +-50 mV"
end
.endc
.end
