* snipslope conversion5: calibrate, then five rows at five levels
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/count.inc
.include lib/rows.inc

.param period=10n trst=52n lsb=3.125m rows=5
.param trow1=1735n trow2=4995n trow3=8255n trow4=11515n trow5=14775n
.param level1=0.02 level2=0.2 level3=0.4 level4=0.6 level5=0.78
.param ramp_r=1k col_r=5k

* rows every 326 clocks, the first two clocks after READY
vrow0 row_base 0 0
xrow1 row_1 row_base row_pulse trow={trow1}
xrow2 row_2 row_1 row_pulse trow={trow2}
xrow3 row_3 row_2 row_pulse trow={trow3}
xrow4 row_4 row_3 row_pulse trow={trow4}
xrow5 row_src row_4 row_pulse trow={trow5}
vhold hold_src 0 0

* full-span ramp in every row
vramp ramp_base 0 0.1
xramp1 ramp_1 ramp_base ramp_row tconv={trow1+60*period} slope={lsb} tend={trow1+324*period}
xramp2 ramp_2 ramp_1 ramp_row tconv={trow2+60*period} slope={lsb} tend={trow2+324*period}
xramp3 ramp_3 ramp_2 ramp_row tconv={trow3+60*period} slope={lsb} tend={trow3+324*period}
xramp4 ramp_4 ramp_3 ramp_row tconv={trow4+60*period} slope={lsb} tend={trow4+324*period}
xramp5 ramp_src ramp_4 ramp_row tconv={trow5+60*period} slope={lsb} tend={trow5+324*period}

* column signal below the 0.9 V reset level
vcol col_base 0 0.9
xcol1 col_1 col_base column_row tstep={trow1+43*period} level={level1} tend={trow1+324*period}
xcol2 col_2 col_1 column_row tstep={trow2+43*period} level={level2} tend={trow2+324*period}
xcol3 col_3 col_2 column_row tstep={trow3+43*period} level={level3} tend={trow3+324*period}
xcol4 col_4 col_3 column_row tstep={trow4+43*period} level={level4} tend={trow4+324*period}
xcol5 col_src col_4 column_row tstep={trow5+43*period} level={level5} tend={trow5+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ g7_a g6_a g5_a g4_a g3_a g2_a g1_a g0_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a dec_a crossed_a vc_a vdda 0 column

.tran 0.5n {trow5+325*period}

* Measures sit in the control section: a .meas line makes batch ngspice run the analysis a second time, which
* d_cosim can't.
.csparam supply={vdd}
.csparam start1={trow1+60*period} end1={trow1+324*period}
.csparam start2={trow2+60*period} end2={trow2+324*period}
.csparam start3={trow3+60*period} end3={trow3+324*period}
.csparam start4={trow4+60*period} end4={trow4+324*period}
.csparam start5={trow5+60*period} end5={trow5+324*period}
.csparam tcal={trow1-10n}

.control
* Calibration at the calibration bench's setting, reltol 1e-4 and trtol 4: at reltol 1e-3 and trtol 7 the
* typical calibration stopped with a time step too small at 1.30 us in conversion5 and range (CI run of 93ea024,
* doc/design_notes.md).
* The rows run at reltol 1e-3 with ngspice's own trtol of 7, not the 1 that the XSPICE devices force: against
* a reltol 1e-5 run the full-scale row read 253 with it and 251 without, and it runs in 60 % of the time.
* The run stops 10 ns before the first row, drops its stop condition (delete all) and resumes with the rows'
* setting, in one record.
option reltol=1e-4
set xtrtol=4
save v(vc_a) v(dec_a) v(crossed_a) i(vdda)
stop when time > $&tcal
run
delete all
option reltol=1e-3
set xtrtol=7
resume
eprvcd clk rst_n sample cmp_en conv ready dec crossed q7 q6 q5 q4 q3 q2 q1 q0 > probes.vcd

* column power over the five conversions
meas tran i1 avg i(vdda) from=$&start1 to=$&end1
meas tran i2 avg i(vdda) from=$&start2 to=$&end2
meas tran i3 avg i(vdda) from=$&start3 to=$&end3
meas tran i4 avg i(vdda) from=$&start4 to=$&end4
meas tran i5 avg i(vdda) from=$&start5 to=$&end5
let column_power_uw = -(i1 + i2 + i3 + i4 + i5) / 5 * supply * 1e6
print column_power_uw
.endc
.end
