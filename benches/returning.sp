* snipslope returning: ramp and column return through 30 ns RC, full-scale and dark rows alternate, then a trip search
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/count.inc
.include lib/rows.inc

.param period=10n trst=52n lsb=3.125m rows=4
.param trow1=2055n trow2=5315n trow3=8575n trow4=11835n trow5=15095n
.param level1=0.8 level2=0.005 level3=0.8 level4=0.005
.param trip_slope=0.05m trip_level=6.6m
* 30 kohm into the column line's 1 pF gives 30 ns; the ramp returns with the same time constant
.param ramp_r=1k col_r=30k

vrow0 row_base 0 0
xrow1 row_1 row_base row_pulse trow={trow1}
xrow2 row_2 row_1 row_pulse trow={trow2}
xrow3 row_3 row_2 row_pulse trow={trow3}
xrow4 row_4 row_3 row_pulse trow={trow4}
xrow5 row_src row_4 row_pulse trow={trow5}
vhold hold_src 0 0

vramp ramp_base 0 0.1
xramp1 ramp_1 ramp_base ramp_row tconv={trow1+60*period} slope={lsb} tend={trow1+324*period} treturn=30n
xramp2 ramp_2 ramp_1 ramp_row tconv={trow2+60*period} slope={lsb} tend={trow2+324*period} treturn=30n
xramp3 ramp_3 ramp_2 ramp_row tconv={trow3+60*period} slope={lsb} tend={trow3+324*period} treturn=30n
xramp4 ramp_4 ramp_3 ramp_row tconv={trow4+60*period} slope={lsb} tend={trow4+324*period} treturn=30n
xramp5 ramp_src ramp_4 ramp_row tconv={trow5+60*period} slope={trip_slope} tend={trow5+324*period} treturn=30n

vcol col_base 0 0.9
xcol1 col_1 col_base column_row tstep={trow1+43*period} level={level1} tend={trow1+324*period}
xcol2 col_2 col_1 column_row tstep={trow2+43*period} level={level2} tend={trow2+324*period}
xcol3 col_3 col_2 column_row tstep={trow3+43*period} level={level3} tend={trow3+324*period}
xcol4 col_4 col_3 column_row tstep={trow4+43*period} level={level4} tend={trow4+324*period}
xcol5 col_src col_4 column_row tstep={trow5+43*period} level={trip_level} tend={trow5+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ g7_a g6_a g5_a g4_a g3_a g2_a g1_a g0_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a dec_a crossed_a vc_a vdda 0 column

.tran 0.5n {trow5+325*period}

.csparam refresh1={trow1+44*period} refresh2={trow2+44*period} refresh3={trow3+44*period}
.csparam refresh4={trow4+44*period} refresh5={trow5+44*period}

.control
* Truncation control at ngspice's own trtol, not the 1 that the XSPICE devices
* force: against a reltol 1e-5 run the full-scale row read 253 with it and 251
* without, and it runs in 60 % of the time.
set xtrtol=7
save v(vc_a) v(dec_a) v(crossed_a)
run
eprvcd clk rst_n sample cmp_en conv ready dec crossed q7 q6 q5 q4 q3 q2 q1 q0 > probes.vcd

* VC after each row's refresh
meas tran vc_row1 find v(vc_a) at=$&refresh1
meas tran vc_row2 find v(vc_a) at=$&refresh2
meas tran vc_row3 find v(vc_a) at=$&refresh3
meas tran vc_row4 find v(vc_a) at=$&refresh4
meas tran vc_row5 find v(vc_a) at=$&refresh5
.endc
.end
