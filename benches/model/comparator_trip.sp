* model block run: comparator trip against VC, one compare after a sample and compares on every clock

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
vramp ramp_src 0 pulse(0.1 0.1 25.5n 100p 100p 1u 2u)
rramp ramp_src ramp {ramp_r}
cramp ramp 0 1p
vcol col_src 0 0.9
rcol col_src col {col_r}
ccol col 0 1p

* VC on the hold capacitor, set through 100 kohm so that a compare sees the capacitor alone
vvc vc_src 0 0.45
rvc vc_src vc 100k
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

.csparam supply={vdd}
.csparam sweep={sweep}
.option reltol=1e-4
.control
set num_threads=1
save v(dec) v(ramp)
let compares = 8

* trip by bisection of the ramp step, for each pattern and VC
* A run with sweep = 0 finds one trip only, for a mismatch sample.
* Pattern 1 is one compare after a sample, pattern 2 compares on every clock.
if sweep > 0
  set patterns = ( 1 2 )
else
  set patterns = ( 1 )
end
foreach pattern $patterns
  if $pattern = 1
    set pattern_name = one
    set vc_list = ( 250 350 400 450 500 550 650 )
    if sweep = 0
      set vc_list = ( 450 )
    end
    let tlast = 30n
    let clock_amplitude = supply
    alter @vclk[pulse] = [ 0 $&clock_amplitude 30n 50p 50p 4.95n 1u ]
  else
    set pattern_name = every
    set vc_list = ( 450 )
    let tlast = 30n + (compares - 1) * 10n
    let clock_amplitude = supply
    alter @vclk[pulse] = [ 0 $&clock_amplitude 30n 50p 50p 4.95n 10n ]
  end
  let tstop = tlast + 4n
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
      tran 100p $&tstop
      meas tran decision find v(dec) at=$&tstop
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
    echo "trip_{$pattern_name}_vc{$vc_value}_mv = $&trip_mv"
  end
end
.endc
.end
