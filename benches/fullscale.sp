* snipslope full-scale row: charge error on the held gates over a bright row, on a reference solver setting

* The record is too short to need the sequencer, so the controls are driven
* straight through kit cells and the deck has no XSPICE device, which keeps
* ngspice's own truncation control. The error is read from GP - GN in clock-low
* phases right after sampling and at the end of the ramp, where both should be
* equal, and is column-referred through the divider ratio measured at the
* column step. Positive is an early crossing.
.option reltol=1e-5

.param period=10n tsample=295n tstep=350n tconv=500n tend={500n+256*period}

* supplies and bias lines
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vvbias vbias_src 0 0.45
rvbias vbias_src vbias 20k
xcvbias vbias 0 cap_cmim w=20u l=20u
vvc vc 0 0.45

* clock, 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
rclk clk_src clk_in 50
xclkbuf clk clk_in vddd 0 sg13g2_buf_4

* controls through kit cells
vsample sample_src 0 pwl(0 {vdd} {tsample} {vdd} {tsample+100p} 0)
vcmp cmp_src 0 pwl(0 0 {tconv-27n} 0 {tconv-26.9n} {vdd})
vconv conv_src 0 pwl(0 0 {tconv-5n} 0 {tconv-4.9n} {vdd})
xbsample sample sample_src vddd 0 sg13g2_buf_2
xbcmp cmp_en cmp_src vddd 0 sg13g2_buf_2
xbconv conv conv_src vddd 0 sg13g2_buf_2
xbpc pump_coarse 0 vddd 0 sg13g2_buf_2
xbpf pump_fine 0 vddd 0 sg13g2_buf_2
xbpt pump_trim 0 vddd 0 sg13g2_buf_2

* ramp and column lines, full scale
vramp ramp_src 0 pwl(0 0.1 {tconv} 0.1 {tend} 0.9)
rramp ramp_src ramp 1k
cramp ramp 0 1p
vcol col_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 0.1)
rcol col_src col 5k
ccol col 0 1p

* column front end
xsampler ramp col vbias sample gp gn 0 sampler
xcomparator gp gn vc vbias sample clkc clr dec vdda 0 comparator
xlogic clk sample cmp_en pump_coarse pump_fine pump_trim conv dec clkc clr upc dnc upf dnf upt dnt crossed latch_en vdda 0
+ column_logic
cw_gp gp 0 2f
cw_gn gn 0 2f
cw_clkc clkc 0 3f
cw_dec dec 0 3f
cload_up upc 0 2f
cload_dn dnc 0 2f

.tran 0.5n {tend+2n}
.csparam tsettled={tstep-12n} tstepped={tconv-33n} tfinal={tend-3n}

.control
save v(gp) v(gn) v(col) v(ramp)
run
let held = v(gp) - v(gn)
meas tran held_start find held at=$&tsettled
meas tran held_step find held at=$&tstepped
meas tran held_final find held at=$&tfinal
meas tran col_start find v(col) at=$&tsettled
meas tran col_step find v(col) at=$&tstepped
meas tran col_final find v(col) at=$&tfinal
meas tran ramp_start find v(ramp) at=$&tsettled
meas tran ramp_final find v(ramp) at=$&tfinal
let divider = (held_start - held_step) / (col_start - col_step)
let moved = held_final - held_start
let expected = divider * (ramp_final - ramp_start + col_final - col_start)
let fullscale_signed_lsb = (moved - expected) / divider / 3.125m
let fullscale_error_lsb = abs(fullscale_signed_lsb)
print divider fullscale_signed_lsb fullscale_error_lsb
.endc
.end
