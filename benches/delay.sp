* snipslope delay: calibrate, find the trip, then CLK to DEC with the column 2 mV past the trip, both signs
.include ../cells/column.sp
.include lib/rig.inc
.include lib/rows.inc

.param period=10n trst=52n trow=2055n
.param trip_slope=0.05m trip_level=6.6m overdrive=2m
.param ramp_r=1k col_r=5k
* the second run sets search=0 and the trip found by the first
.param search=1 trip=0
.csparam half={vdd/2}
.csparam tconv={trow+60*period}
.csparam slope={trip_slope}
.csparam level={trip_level}

* row start and trim hold
vrow0 row_base 0 0
xrow1 row_src row_base row_pulse trow={trow}
vhold hold_src 0 0

* first run: trip search; second run: the ramp steps 2 mV either side of the trip every four clocks
vramp ramp_base 0 0.1
xramp1 ramp_mid ramp_base ramp_row tconv={trow+60*period} slope={search*trip_slope} tend={trow+324*period}
vstep ramp_src ramp_mid pulse({(1-search)*(trip+overdrive)} {(1-search)*(trip-overdrive)}
+ {trow+64*period} 100p 100p {4*period-100p} {8*period})
vcol col_base 0 0.9
xcol1 col_src col_base column_row tstep={trow+43*period} level={trip_level} tend={trow+324*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ dec_a crossed_a latch_en_a vc_a vdda 0 column_core

.tran 0.5n {trow+325*period}
.control
save v(vc_a) v(dec_a) v(crossed_a) v(clk_a) v(xcol.xcomparator.dip) v(xcol.xcomparator.din)
run
meas tran tcross when v(crossed_a)=$&half rise=1 td=$&tconv
let compares = floor((tcross - tconv - 0.5 * 10n) / 10n) + 1
let found = slope * (compares - 1)
print compares found

* The ramp of the second run starts at the trip and steps at falling edges; compares 5, 9, 13 and 17 alternate sign.
alterparam search=0
alterparam trip=$&found
reset
let stop = tconv + 200n
tran 0.1n $&stop $&tconv
let t5 = tconv + 4 * 10n + 1n
let t9 = tconv + 8 * 10n + 1n
let t13 = tconv + 12 * 10n + 1n
let t17 = tconv + 16 * 10n + 1n
meas tran fall5 trig v(clk_a) val=$&half rise=1 td=$&t5 targ v(dec_a) val=$&half fall=1 td=$&t5
meas tran rise9 trig v(clk_a) val=$&half rise=1 td=$&t9 targ v(dec_a) val=$&half rise=1 td=$&t9
meas tran fall13 trig v(clk_a) val=$&half rise=1 td=$&t13 targ v(dec_a) val=$&half fall=1 td=$&t13
meas tran rise17 trig v(clk_a) val=$&half rise=1 td=$&t17 targ v(dec_a) val=$&half rise=1 td=$&t17
meas tran dip5 trig v(clk_a) val=$&half rise=1 td=$&t5 targ v(xcol.xcomparator.dip) val=$&half rise=1 td=$&t5
meas tran din5 trig v(clk_a) val=$&half rise=1 td=$&t5 targ v(xcol.xcomparator.din) val=$&half rise=1 td=$&t5
meas tran dip9 trig v(clk_a) val=$&half rise=1 td=$&t9 targ v(xcol.xcomparator.dip) val=$&half rise=1 td=$&t9
meas tran din9 trig v(clk_a) val=$&half rise=1 td=$&t9 targ v(xcol.xcomparator.din) val=$&half rise=1 td=$&t9
let delays = vector(4)
let delays[0] = fall5
let delays[1] = rise9
let delays[2] = fall13
let delays[3] = rise17
let clock_to_output_ns = vecmax(delays) * 1e9
let stage5 = dip5 * (dip5 le din5) + din5 * (din5 lt dip5)
let stage9 = dip9 * (dip9 le din9) + din9 * (din9 lt dip9)
let first_stage_ns = (stage5 * (stage5 ge stage9) + stage9 * (stage9 gt stage5)) * 1e9
print clock_to_output_ns first_stage_ns
.endc
.end
