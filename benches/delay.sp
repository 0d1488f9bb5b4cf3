* snipslope delay: calibrate, then CLK to DEC with the column 2 mV either side of the trip, both signs
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/rows.inc

.param period=10n trst=52n trow=1735n
.param center_slope=0.05m level=2m overdrive=2m
.param ramp_r=1k col_r=5k

* row start and trim hold
vrow0 row_base 0 0
xrow1 row_src row_base row_pulse trow={trow}
vhold hold_src 0 0

* In CONV the ramp steps by twice the overdrive every four clocks, around a centre that rises 0.05 mV a clock
* from 2 mV below a trip at zero offset, so some compares fall within 0.2 mV of 2 mV either side of the trip for
* any trip within +-1.8 mV (0.58 to 1.06 mV in the CI run of 8e56c51; tools/measure.py fails the bench when it
* finds no compare within 0.25 mV of the overdrive). The record ends 80 clocks into CONV, as the centre reaches
* +2 mV.
vramp ramp_base 0 0.1
xramp1 ramp_mid ramp_base ramp_row tconv={trow+60*period} slope={center_slope} tend={trow+324*period}
vsquare ramp_src ramp_mid pulse({-overdrive} {overdrive} {trow+60*period} 100p 100p {4*period-100p} {8*period})
vcol col_base 0 0.9
xcol1 col_src col_base column_row tstep={trow+43*period} level={level} tend={trow+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ dec_a crossed_a latch_en_a vc_a vdda 0 column_core

* Only the row's last sample and its conversion are written out. The time step is held to 25 ps, where the
* falling delay at slow_cold agrees with runs at 12.5 ps and at reltol 1e-5 (doc/design_notes.md); at the
* default 0.5 ns the compares took steps up to 0.14 ns and read the falling delay 0.05 ns short.
.tran 0.5n {trow+140*period} {trow+40*period} 25p
.control
set wr_singlescale
set wr_vecnames
save v(clk_a) v(cmp_en_a) v(dec_a) v(sample_a) v(ramp_a) v(col_a) v(xcol.xcomparator.dip) v(xcol.xcomparator.din)
run
wrdata waves.txt v(clk_a) v(cmp_en_a) v(dec_a) v(sample_a) v(ramp_a) v(col_a) v(xcol.xcomparator.dip) v(xcol.xcomparator.din)
.endc
.end
