* snipslope pause: calibrate, trip search, a pause of 2300 clocks with an idle refresh, trip search
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/rows.inc

.param period=10n trst=52n trow1=2055n trow2=28305n
.param trip_slope=0.05m trip_level=3m
.param ramp_r=1k col_r=5k

* rows at clocks 200 and 2825, trim_hold low throughout
* The first row's last refresh cycle restarts the idle timer, so the pause holds
* one idle refresh, from 2045 clocks after the first row starts.
vrow0 row_base 0 0
xrow1 row_mid row_base row_pulse trow={trow1}
xrow2 row_src row_mid row_pulse trow={trow2}
vhold hold_src 0 0

* two trip searches at the same column level
vramp ramp_base 0 0.1
xramp1 ramp_mid ramp_base ramp_row tconv={trow1+60*period} slope={trip_slope} tend={trow1+324*period}
xramp2 ramp_src ramp_mid ramp_row tconv={trow2+60*period} slope={trip_slope} tend={trow2+324*period}
vcol col_base 0 0.9
xcol1 col_mid col_base column_row tstep={trow1+43*period} level={trip_level} tend={trow1+324*period}
xcol2 col_src col_mid column_row tstep={trow2+43*period} level={trip_level} tend={trow2+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ dec_a crossed_a latch_en_a vc_a vdda 0 column_core

* The second search stops at the first low clock after CROSSED rises; both cover trips from -3.0 mV to +10.2 mV.
.tran 0.5n {trow2+325*period}
.csparam conv2={trow2+60*period}
.csparam first={trow1+60.25*period} held={trow1+2040.25*period} last={trow2+60.25*period}
.control
save v(vc_a) v(dec_a) v(crossed_a) v(clk_a)
stop when time > $&conv2 when v(crossed_a) > 0.6 when v(clk_a) < 0.3
run
eprvcd clk rst_n row_start sample cmp_en conv ready dec crossed > probes.vcd

* VC as each conversion starts and at the end of the longest hold
* Each compare lifts VC by about 11 mV while the clock is high, so VC is read
* a quarter clock after a falling edge.
meas tran vc_first find v(vc_a) at=$&first
meas tran vc_held find v(vc_a) at=$&held
meas tran vc_last find v(vc_a) at=$&last
.endc
.end
