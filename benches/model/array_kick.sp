* model block run: kick of a deciding column on its share of the ramp and VBIAS lines, and a held column's pickup from VBIAS

.param period=10n col_r=5k overdrive=100m
* The model bench sets both shares from the array drivers that the datasheet states.
.param ramp_r=1k vbias_r=20k

* supplies
vdd vdd 0 {vdd}

* array drivers, each column on its own share of a line
* Two columns see the same drivers through their own shares, so the difference
* of their lines is the kick of one compare deciding high against one deciding low.
vramp ramp_src 0 0.1
vvbias vbias_src 0 0.45
rramp_high ramp_src ramp_high {ramp_r}
cramp_high ramp_high 0 1p
rramp_low ramp_src ramp_low {ramp_r}
cramp_low ramp_low 0 1p
rvbias_high vbias_src vbias_high {vbias_r}
xcvbias_high vbias_high 0 cap_cmim w=20u l=20u
rvbias_low vbias_src vbias_low {vbias_r}
xcvbias_low vbias_low 0 cap_cmim w=20u l=20u

* a third column, not clocked, whose VBIAS share steps 10 mV after the sample
vvbias_held vbias_src_held 0 pwl(0 0.45 40n 0.45 41n 0.46)
rramp_held ramp_src ramp_held {ramp_r}
cramp_held ramp_held 0 1p
rvbias_held vbias_src_held vbias_held {vbias_r}
xcvbias_held vbias_held 0 cap_cmim w=20u l=20u

* column lines, stepped apart after the sample so that one column decides high and one low
* The steps are 100 mV, because with 10 mV, and with 30 mV once the balance
* copies were 4.5 um, the high column decided low when CS was a quarter of its
* size. The ramp's kick grows with the step, so its figure is an upper bound
* for columns that cross one LSB apart.
vcol_high col_src_high 0 pwl(0 0.9 30n 0.9 31n {0.9+overdrive})
vcol_low col_src_low 0 pwl(0 0.9 30n 0.9 31n {0.9-overdrive})
rcol_high col_src_high col_high {col_r}
ccol_high col_high 0 1p
rcol_low col_src_low col_low {col_r}
ccol_low col_low 0 1p
vcol_held col_src_held 0 0.9
rcol_held col_src_held col_held {col_r}
ccol_held col_held 0 1p

* VC at the compensation reference's level, held on each hold capacitor
vvc vc_src 0 0.45
rvc_high vc_src vc_high 100k
xhold_high vc_high 0 cap_cmim w=25.82u l=25.82u
rvc_low vc_src vc_low 100k
xhold_low vc_low 0 cap_cmim w=25.82u l=25.82u
rvc_held vc_src vc_held 100k
xhold_held vc_held 0 cap_cmim w=25.82u l=25.82u

* SAMPLE falls at 25 ns, compares on every clock from 70 ns
vsample sample_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vclk clk_src 0 pulse(0 {vdd} 70n 50p 50p {period/2-50p} {period})
xbsample sample sample_src vdd 0 sg13g2_buf_2
xbclr clr sample_src vdd 0 sg13g2_buf_2
xbclk_high clkc_high clk_src vdd 0 sg13g2_buf_4
xbclk_low clkc_low clk_src vdd 0 sg13g2_buf_4
xbclk_held clkc_held 0 vdd 0 sg13g2_buf_4

* three columns and their estimated wire loads
xsampler_high ramp_high col_high vbias_high sample gp_high gn_high 0 sampler
xcomparator_high gp_high gn_high vc_high vbias_high sample clkc_high clr dec_high vdd 0 comparator
xsampler_low ramp_low col_low vbias_low sample gp_low gn_low 0 sampler
xcomparator_low gp_low gn_low vc_low vbias_low sample clkc_low clr dec_low vdd 0 comparator
cw_gp_high gp_high 0 2f
cw_gn_high gn_high 0 2f
cw_vc_high vc_high 0 2f
cw_clkc_high clkc_high 0 3f
cw_dec_high dec_high 0 3f
cw_gp_low gp_low 0 2f
cw_gn_low gn_low 0 2f
cw_vc_low vc_low 0 2f
cw_clkc_low clkc_low 0 3f
cw_dec_low dec_low 0 3f
xsampler_held ramp_held col_held vbias_held sample gp_held gn_held 0 sampler
xcomparator_held gp_held gn_held vc_held vbias_held sample clkc_held clr dec_held vdd 0 comparator
cw_gp_held gp_held 0 2f
cw_gn_held gn_held 0 2f
cw_vc_held vc_held 0 2f
cw_clkc_held clkc_held 0 3f
cw_dec_held dec_held 0 3f

.csparam supply={vdd}
.option reltol=1e-5
.control
set num_threads=1
save v(ramp_high) v(ramp_low) v(vbias_high) v(vbias_low) v(dec_high) v(dec_low)
save v(vbias_held) v(gp_held) v(gn_held) v(xcomparator_held.vref)
tran 50p 96n

* A stopped transient or a wrong decision prints words, so the figures fail to read.
let last = time[length(time) - 1]
let decided = 1
if last < 95.9n
  let decided = 0
end
foreach edge 75n 85n 95n
  meas tran high_at find v(dec_high) at=$edge
  meas tran low_at find v(dec_low) at=$edge
  if high_at < supply / 2 or low_at > supply / 2
    let decided = 0
  end
end

* line differences from their level before the first compare
let ramp_kick = v(ramp_high) - v(ramp_low)
let vbias_kick = v(vbias_high) - v(vbias_low)
meas tran ramp_before find ramp_kick at=70n
meas tran ramp_next find ramp_kick at=80n
meas tran ramp_third find ramp_kick at=90n
meas tran vbias_before find vbias_kick at=70n
meas tran vbias_next find vbias_kick at=80n
meas tran vbias_third find vbias_kick at=90n

* peaks in the first compare's clock
* Vector functions stand in for meas max, whose "at=" in the log is no figure.
let first_clock = (time ge 70n) * (time le 80n)
let ramp_window = (ramp_kick - ramp_before) * first_clock
let vbias_window = (vbias_kick - vbias_before) * first_clock
let ramp_peak = vecmax(ramp_window)
if vecmax(ramp_window) < -vecmin(ramp_window)
  let ramp_peak = vecmin(ramp_window)
end
let vbias_peak = vecmax(vbias_window)
if vecmax(vbias_window) < -vecmin(vbias_window)
  let vbias_peak = vecmin(vbias_window)
end
let ramp_kick_peak_mv = 1e3 * ramp_peak
let ramp_kick_next_uv = 1e6 * (ramp_next - ramp_before)
let ramp_kick_third_uv = 1e6 * (ramp_third - ramp_before)
let vbias_kick_peak_uv = 1e6 * vbias_peak
let vbias_kick_next_uv = 1e6 * (vbias_next - vbias_before)
let vbias_kick_third_uv = 1e6 * (vbias_third - vbias_before)

* pickup of the held column, gate difference and compensation reference per volt of VBIAS
let held_gates = v(gp_held) - v(gn_held)
meas tran vbias_start find v(vbias_held) at=39n
meas tran vbias_end find v(vbias_held) at=96n
meas tran gates_start find held_gates at=39n
meas tran gates_end find held_gates at=96n
meas tran vref_start find v(xcomparator_held.vref) at=39n
meas tran vref_end find v(xcomparator_held.vref) at=96n
let vbias_to_gates = (gates_end - gates_start) / (vbias_end - vbias_start)
let vbias_to_vref = (vref_end - vref_start) / (vbias_end - vbias_start)
if decided > 0
  echo "ramp_kick_peak_mv = $&ramp_kick_peak_mv"
  echo "ramp_kick_next_uv = $&ramp_kick_next_uv"
  echo "ramp_kick_third_uv = $&ramp_kick_third_uv"
  echo "vbias_kick_peak_uv = $&vbias_kick_peak_uv"
  echo "vbias_kick_next_uv = $&vbias_kick_next_uv"
  echo "vbias_kick_third_uv = $&vbias_kick_third_uv"
  echo "vbias_to_gates = $&vbias_to_gates"
  echo "vbias_to_vref = $&vbias_to_vref"
else
  echo "ramp_kick_next_uv = undecided"
end
.endc
.end
