* snipslope stale: column nudged 2 mV between the last refresh sample and its compare, then a mid-span row
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/count.inc
.include lib/rows.inc

.param period=10n trst=52n lsb=3.125m rows=1
.param trow1=1735n level1=0.4 nudge=2m
.param ramp_r=1k col_r=5k

vrow0 row_base 0 0
xrow1 row_src row_base row_pulse trow={trow1}
vhold hold_src 0 0

vramp ramp_base 0 0.1
xramp1 ramp_src ramp_base ramp_row tconv={trow1+60*period} slope={lsb} tend={trow1+324*period}

* The nudge rises as the last refresh sample ends and falls as the signal arrives, so the refresh compare sees
* "crossed" and DEC holds it until the settle compares.
vcol col_base 0 0.9
vnudge col_nudge col_base pwl(0 0 {trow1+42*period} 0 {trow1+42*period+1n} {nudge} {trow1+43*period} {nudge}
+ {trow1+43*period+1n} 0)
xcol1 col_src col_nudge column_row tstep={trow1+43*period} level={level1} tend={trow1+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ g7_a g6_a g5_a g4_a g3_a g2_a g1_a g0_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a dec_a crossed_a vc_a vdda 0 column

* The record stops 12 clocks after the row's ideal crossing, as its code is then latched; a crossing later
* than that leaves the row unread, so its row fails.
.tran 0.5n {trow1+(72+level1/lsb)*period}
.csparam held={trow1+57*period}
.csparam tcal={trow1-10n}
.control
* Calibration at the calibration bench's setting, reltol 1e-4 and trtol 4: at reltol 1e-3 and trtol 7 the
* typical calibration stopped with a time step too small at 1.30 us in conversion5 and range (CI run of 93ea024,
* doc/design_notes.md).
* The row runs at reltol 1e-3 and trtol 3, not the 1 that the XSPICE devices force: it reads the reltol 1e-5
* run's code at a fifth of its time, where trtol 7 stopped with a time step too small.
* The run stops 10 ns before the first row, drops its stop condition (delete all) and resumes with the rows'
* setting, in one record.
option reltol=1e-4
set xtrtol=4
save v(vc_a) v(dec_a) v(crossed_a)
stop when time > $&tcal
run
delete all
option reltol=1e-3
set xtrtol=3
resume
eprvcd clk rst_n sample cmp_en conv ready dec crossed q7 q6 q5 q4 q3 q2 q1 q0 > probes.vcd

* the stale decision that DEC holds before the settle compares
meas tran dec_stale find v(dec_a) at=$&held
.endc
.end
