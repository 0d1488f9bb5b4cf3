* model block run: comparator trip against VC after one compare, and the crossing compare of a trip search at the null

.param period=10n ramp_r=1k col_r=5k
.param sweep=1

* supplies
vdd vdd 0 {vdd}

* VBIAS at one column's share of the array driver
vvbias vbias_src 0 0.45
rvbias vbias_src vbias 20k
xcvbias vbias 0 cap_cmim w=20u l=20u

* ramp and column lines
* The ramp steps half a nanosecond after SAMPLE falls, as the injected offset of the calibration bench.
vramp ramp_mid 0 pulse(0.1 0.1 25.5n 100p 100p 1u 2u)
* the trip search's ramp before the crossing compare
vhist ramp_src ramp_mid pwl(0 0 1 0)
rramp ramp_src ramp {ramp_r}
cramp ramp 0 1p
vcol col_src 0 0.9
rcol col_src col {col_r}
ccol col 0 1p

* VC on the hold capacitor
* It is set through 10 Mohm, so that each compare's kick stays on VC as on the
* column's floating hold. Through 100 kohm the kicks decayed between compares
* and the crossing compare read 1 mV later than the column does.
vvc vc_src 0 0.45
rvc vc_src vc 10meg
xhold vc 0 cap_cmim w=25.82u l=25.82u

* comparator clock, SAMPLE and the decision clear through kit buffers
* SAMPLE falls at 25 ns and the first compare is at 30 ns. Kit buffers stand in for
* the column logic's clock gate, because that gate costs three times the comparator's
* CPU time in every step of the search.
vclk clk_src 0 pulse(0 0 30n 50p 50p {period/2-50p} {period})
xbclk clkc clk_src vdd 0 sg13g2_buf_4
vsample sample_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
xbsample sample sample_src vdd 0 sg13g2_buf_2
xbclr clr sample_src vdd 0 sg13g2_buf_2

* column blocks and their estimated wire loads
xsampler ramp col vbias sample gp gn 0 sampler
xcomparator gp gn vc vbias sample clkc clr dec vdd 0 comparator
cw_gp gp 0 2f
cw_gn gn 0 2f
cw_vc vc 0 2f
cw_clkc clkc 0 3f
cw_dec dec 0 3f

.param ramp_step=0.05m
.csparam supply={vdd}
.csparam sweep={sweep}
.csparam ramp_step={ramp_step}
.option reltol=1e-4
.control
set num_threads=1
save v(dec) v(ramp)
let compares = 8

* trip of one compare after a sample, by bisection of the ramp step, at each VC
* A run with sweep = 0 finds the trip at 0.45 V only, for a mismatch sample.
* A stopped transient prints a word in place of the trip, so the figure fails to read.
set stopped = 0
set vc_list = ( 250 350 400 450 500 550 650 )
if sweep = 0
  set vc_list = ( 450 )
end
let clock_amplitude = supply
alter @vclk[pulse] = [ 0 $&clock_amplitude 30n 50p 50p 4.95n 1u ]
foreach vc_value $vc_list
  let vc_volts = $vc_value / 1000
  alter @vvc[dc] = $&vc_volts
  let lo = -0.4
  let hi = 0.4
  let step_lo = lo
  let step_hi = hi
  repeat 16
    let s = (lo + hi) / 2
    let v2 = 0.1 + s
    alter @vramp[pulse] = [ 0.1 $&v2 25.5n 100p 100p 1u 2u ]
    tran 100p 34n
    let last = time[length(time) - 1]
    if last < 33.9n
      set stopped = 1
    end
    meas tran decision find v(dec) at=33.5n
    meas tran ramp_open find v(ramp) at=25n
    meas tran ramp_compare find v(ramp) at=30n
    let seen = ramp_compare - ramp_open
    if decision > supply / 2
      let hi = s
      let step_hi = seen
    else
      let lo = s
      let step_lo = seen
    end
    destroy all
  end
  let trip_mv = 500 * (step_lo + step_hi)
  if $stopped = 1
    echo "trip_one_vc{$vc_value}_mv = stopped"
  else
    echo "trip_one_vc{$vc_value}_mv = $&trip_mv"
  end
end
if sweep > 0

  * VC at which one compare after a sample balances, with both inputs still
  * The trip falls as VC rises, so a high decision means VC is above the null.
  alter @vramp[pulse] = [ 0.1 0.1 25.5n 100p 100p 1u 2u ]
  let vc_lo = 0.4
  let vc_hi = 0.52
  repeat 14
    let vc_volts = (vc_lo + vc_hi) / 2
    alter @vvc[dc] = $&vc_volts
    tran 100p 34n
    let last = time[length(time) - 1]
    if last < 33.9n
      set stopped = 1
    end
    meas tran decision find v(dec) at=33.5n
    if decision > supply / 2
      let vc_hi = vc_volts
    else
      let vc_lo = vc_volts
    end
    destroy all
  end
  let vc_null = (vc_lo + vc_hi) / 2
  alter @vvc[dc] = $&vc_null

  * crossing compare of a trip search at that VC
  * The eighth compare on consecutive clocks sees the search level, and the seven
  * before it see a ramp that rises by ramp_step a clock up to it, as in the
  * model bench's transistor trip search. A search level at which the seventh
  * compare decides high counts as above the trip. The ramp line's step at 25.5 ns
  * has settled by the eighth compare, where the column line would still carry
  * part of a step made a clock before.
  let tlast = 30n + (compares - 1) * 10n
  let tstop = tlast + 4n
  let t_before = tlast - 1n
  let t_read = tlast + 3.5n
  let t_ramp = 25.6n
  let ramp_start = -(tlast - t_ramp) / 10n * ramp_step
  let ramp_end = 4n / 10n * ramp_step
  alter @vhist[pwl] = [ 0 0 25.5n 0 $&t_ramp $&ramp_start $&tlast 0 $&tstop $&ramp_end ]
  alter @vclk[pulse] = [ 0 $&clock_amplitude 30n 50p 50p 4.95n 10n ]
  let lo = -0.02
  let hi = 0.02
  let step_lo = lo
  let step_hi = hi
  repeat 14
    let s = (lo + hi) / 2
    let v2 = 0.1 + s
    alter @vramp[pulse] = [ 0.1 $&v2 25.5n 100p 100p 1u 2u ]
    tran 100p $&tstop
    let last = time[length(time) - 1]
    if last < tstop - 0.1n
      set stopped = 1
    end
    meas tran decision find v(dec) at=$&t_read
    meas tran decision_before find v(dec) at=$&t_before
    if decision_before > supply / 2
      let decision = supply
    end
    meas tran ramp_open find v(ramp) at=25n
    meas tran ramp_compare find v(ramp) at=$&tlast
    let seen = ramp_compare - ramp_open
    if decision > supply / 2
      let hi = s
      let step_hi = seen
    else
      let lo = s
      let step_lo = seen
    end
    destroy all
  end
  let trip_mv = 500 * (step_lo + step_hi)
  let vc_null_mv = 1000 * vc_null
  if $stopped = 1
    echo "vc_null_mv = stopped"
    echo "trip_run_null_mv = stopped"
  else
    echo "vc_null_mv = $&vc_null_mv"
    echo "trip_run_null_mv = $&trip_mv"
  end
end
.endc
.end
