* comparator trip after one compare against compares on every clock, on the column's input network
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/sampler.sp
.include cells/comparator.sp
.include cells/bias.sp
.include benches/lib/lines.inc

.param vdd=1.08 period=10n ramp_r=1k col_r=5k
.temp 0
.csparam half={vdd/2}

* ramp and column levels, and the trip source
* The ramp moves by the search level whenever SAMPLE is low, as the injected
* offset of the calibration bench does.
vramp ramp_base 0 0.1
vcol col_src 0 0.9
vtrip trip_level 0 pwl(0 0 1 0)
btrip ramp_src ramp_base v=v(trip_level)*(1-v(sample_a)/{vdd})

* VC on its hold capacitor
vvc vc_src 0 0.45
rvc vc_src vc_a 1g
xchold vc_a 0 cap_cmim w=25.82u l=25.82u

* sample, one calibration cycle, then a second sample and compares on every clock
* Both change on a falling clock edge, as the sequencer's outputs do.
vsample sample_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
vcmp cmp_src 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd})
xbsample sample_a sample_src vddd 0 sg13g2_buf_2
xbcmp cmp_en_a cmp_src vddd 0 sg13g2_buf_2
xgate clkc_a clk_a cmp_en_a vddd 0 sg13g2_and2_1
cl_sample sample_a 0 20f
cl_clkc clkc_a 0 3f

* device under test; its clear follows SAMPLE, as in the column logic
xsampler ramp_a col_a vbias_a sample_a gp gn 0 sampler
xcomparator gp gn vc_a vbias_a sample_a clkc_a sample_a dec vdda 0 comparator
cw_gp gp 0 2f
cw_gn gn 0 2f
xload dec_b dec vddd 0 sg13g2_inv_1
cw_dec dec 0 3f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(dec)

* Compare 1 follows the second sample at 70 ns. Compare 10 at 160 ns is the
* tenth on consecutive clocks and follows nine low decisions, as the crossing
* compare of a conversion does, so the level stands 5 mV lower until the
* falling edge before it. Each trip is the ramp level, column-referred, found
* by bisection on the decision held before the next clock edge.
let trips = vector(2)
let index = 0
foreach compare 1 10
  let at = 79n + ($compare - 1)*10n
  let before = at - 10n
  let step_at = at - 14n
  let step_end = step_at + 0.1n
  set lo = -0.02
  set hi = 0.02
  repeat 13
    let s = ($lo + $hi)/2
    let early = s - 5m
    if $compare = 1
      alter @vtrip[pwl] = [ 0 $&s 1 $&s ]
    else
      alter @vtrip[pwl] = [ 0 $&early $&step_at $&early $&step_end $&s ]
    end
    tran 0.1n $&at
    meas tran decv find v(dec) at=$&at
    meas tran history find v(dec) at=$&before
    if decv > $&half or ($compare > 1 and history > $&half)
      set hi = "$&s"
    else
      set lo = "$&s"
    end
    destroy all
  end
  let trips[index] = ($lo + $hi)/2*1e3
  if abs($lo + 0.02) lt 1e-6 or abs($hi - 0.02) lt 1e-6
    echo "trip of compare $compare outside the search window of +-20 mV"
    quit 1
  end
  let index = index + 1
end

* The compares before the tenth must all have decided low at the bracket's upper end.
let s = trips[1]*1e-3
let early = s - 5m
alter @vtrip[pwl] = [ 0 $&early 155n $&early 155.1n $&s ]
tran 0.1n 169n
let low_before = 1
foreach at 79n 89n 99n 109n 119n 129n 139n 149n
  meas tran decv find v(dec) at=$at
  if decv > $&half
    let low_before = 0
  end
end
if low_before = 0
  echo "a compare before the tenth decided high"
  quit 1
end

let trip_first_mv = trips[0]
let trip_tenth_mv = trips[1]
let trip_difference_mv = trip_tenth_mv - trip_first_mv
print trip_first_mv trip_tenth_mv trip_difference_mv
.endc
.end
