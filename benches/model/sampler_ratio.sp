* model block run: divider ratio from the column line to GP, with the comparator as its load

* supplies and lines
vdd vdd 0 {vdd}
vvbias vbias_src 0 0.45
rvbias vbias_src vbias 20k
xcvbias vbias 0 cap_cmim w=20u l=20u
vramp ramp_src 0 0.1
rramp ramp_src ramp 1k
cramp ramp 0 1p
vcol col_src 0 pwl(0 0.9 40n 0.9 40.1n 0.89)
rcol col_src col 5k
ccol col 0 1p
vvc vc 0 0.45

* SAMPLE opens at 25 ns, the column falls 10 mV at 40 ns, and the comparator clock stays low
vsample sample_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
xbsample sample sample_src vdd 0 sg13g2_buf_2
vclk clkc 0 0

xsampler ramp col vbias sample gp gn 0 sampler
xcomparator gp gn vc vbias sample clkc sample dec vdd 0 comparator
cw_gp gp 0 2f
cw_gn gn 0 2f
cw_dec dec 0 3f

.option reltol=1e-4
.control
set num_threads=1
save v(gp) v(col)
tran 20p 80n
meas tran gp_before find v(gp) at=39n
meas tran gp_after find v(gp) at=79n
meas tran col_before find v(col) at=39n
meas tran col_after find v(col) at=79n
let divider_ratio = (gp_after - gp_before) / (col_after - col_before)
echo "divider_ratio = $&divider_ratio"
.endc
.end
