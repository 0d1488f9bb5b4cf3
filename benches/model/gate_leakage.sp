* model block run: leakage into the held gates GP and GN against the level of GP, and their capacitance

.param period=10n

* supplies and lines
vdd vdd 0 {vdd}
vvbias vbias_src 0 0.45
rvbias vbias_src vbias 20k
xcvbias vbias 0 cap_cmim w=20u l=20u
vramp ramp_src 0 0.1
rramp ramp_src ramp 1k
cramp ramp 0 1p
vcol col_src 0 0.9
rcol col_src col 5k
ccol col 0 1p
vvc vc 0 0.45

* held gates, forced
* Each source carries the current that would move its gate when it floats in a
* conversion. SAMPLE and the clear are low, as in CONV.
vgp gp 0 dc 0.45 ac 1
vgn gn 0 dc 0.45
vsample sample 0 0
vclkc clkc 0 0

xsampler ramp col vbias sample gp gn 0 sampler
xcomparator gp gn vc vbias sample clkc sample dec vdd 0 comparator
cw_gp gp 0 2f
cw_gn gn 0 2f
cw_dec dec 0 3f

.control
set num_threads=1
let supply = @vdd[dc]

* capacitance of each gate with the lines held, from its charging current at 1 MHz
ac lin 1 1meg 1meg
let c_gp_ff = abs(imag(i(vgp))) / (2 * pi * 1meg) * 1e15
print c_gp_ff
alter vgp ac = 0
alter vgn ac = 1
ac lin 1 1meg 1meg
let c_gn_ff = abs(imag(i(vgn))) / (2 * pi * 1meg) * 1e15
print c_gn_ff
alter vgn ac = 0

* currents with the clock low and high, at each level of GP
* A positive current charges its gate up. The conversion clock spends half its
* time in each state, so the model takes their mean.
foreach gp_mv 50 60 75 100 125 150 200 250 300 350 400 450
  alter vgp dc = $gp_mv * 1e-3
  alter vclkc dc = 0
  op
  let low_gp = i(vgp)
  let low_gn = i(vgn)
  set low_gp = "$&low_gp"
  set low_gn = "$&low_gn"
  alter vclkc dc = $&supply
  op
  let leak_gp_pa = ($low_gp + i(vgp)) / 2 * 1e12
  let leak_gn_pa = ($low_gn + i(vgn)) / 2 * 1e12
  echo "leak_gp{$gp_mv}_pa = $&leak_gp_pa"
  echo "leak_gn{$gp_mv}_pa = $&leak_gn_pa"
  destroy all
end
.endc
.end
