* snipslope calibration: reset, calibration, and a fine trip search in a row right after READY
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rig.inc
.include lib/rows.inc

.param period=10n trst=52n trow=1735n
.param trip_slope=0.2m trip_level=2.4m
.param ramp_r=1k col_r=5k inject=0

* row start and trim hold
vrow row_src 0 pwl(0 0 {trow-7n} 0 {trow-6.9n} {vdd} {trow+3n} {vdd} {trow+3.1n} 0)
vhold hold_src 0 0

* trip search: 0.2 mV a clock past a fixed column
vramp ramp_base 0 0.1
xramp1 ramp_row_out ramp_base ramp_row tconv={trow+60*period} slope={trip_slope} tend={trow+324*period}
vcol col_base 0 0.9
xcol1 col_src col_base column_row tstep={trow+43*period} level={trip_level} tend={trow+324*period}

* injected offset
* The ramp line steps by inject whenever SAMPLE is low, which the comparator
* sees as a column-referred offset of that size in every compare. The ramp
* line settles within a nanosecond, where the column line would take a clock.
binject ramp_src ramp_row_out v={inject}*(1-v(sample_a)/{vdd})

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ dec_a crossed_a latch_en_a vc_a vdda 0 column_core

* The record stops at the first low clock after CROSSED rises, or 80 clocks into CONV, which covers trips from
* -2.4 mV to +13.6 mV.
.tran 0.5n {trow+140*period}
.csparam tconv={trow+60*period}
.control
* reltol 1e-4 and trtol 4, not the 1 that the XSPICE devices force. Looser
* settings stopped with a time step too small at near-balanced compares: reltol
* 3e-4 in one extracted seed of 32, and trtol 7 in one of 60. trtol 4 reads two
* seeds that failed at trtol 7 within one search step of their reltol 1e-5 runs
* (doc/design_notes.md, "Solver settings for CI time").
option reltol=1e-4
set xtrtol=4
save v(vc_a) v(dec_a) v(crossed_a) v(clk_a)
stop when time > $&tconv when v(crossed_a) > 0.6 when v(clk_a) < 0.3
run
eprvcd clk rst_n sample cmp_en conv ready dec crossed > probes.vcd
* VC where the record stops, an analog figure beside the search's 0.2 mV
* steps, in which the samples of a corner can all read alike
let vc_stop_mv = v(vc_a)[length(v(vc_a)) - 1] * 1e3
echo "vc_stop_mv $&vc_stop_mv" > analog.txt
.endc
.end
