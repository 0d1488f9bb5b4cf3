* snipslope uncalibrated: VC held at VBIAS by PRESET, then a coarse trip search
.include ../cells/column.sp
.include lib/lines.inc
.include lib/rows.inc

.param period=10n tconv=495n
.param trip_slope=2m trip_level=50m
.param ramp_r=1k col_r=5k

* controls through kit cells
* PRESET holds VC at VBIAS throughout and no pump line moves, so the trip is
* the comparator's own offset with the compensation pair balanced.
vpreset preset_src 0 {vdd}
vsample sample_src 0 pwl(0 {vdd} {tconv-195n} {vdd} {tconv-194.9n} 0)
vcmp cmp_src 0 pwl(0 0 {tconv-22n} 0 {tconv-21.9n} {vdd})
vconv conv_src 0 pwl(0 0 {tconv} 0 {tconv+0.1n} {vdd})
xbpreset preset_a preset_src vddd 0 sg13g2_buf_2
xbsample sample_a sample_src vddd 0 sg13g2_buf_2
xbcmp cmp_en_a cmp_src vddd 0 sg13g2_buf_2
xbconv conv_a conv_src vddd 0 sg13g2_buf_2
xbpc pump_coarse_a 0 vddd 0 sg13g2_buf_2
xbpf pump_fine_a 0 vddd 0 sg13g2_buf_2
xbpt pump_trim_a 0 vddd 0 sg13g2_buf_2

* trip search: 2 mV a clock from 50 mV below a trip at zero offset
* Half a millivolt a clock from 25 mV below missed one extracted sample of
* twenty, whose trip lay outside -25 mV to +29.5 mV. 2 mV a clock reaches the
* mean offset in half the clocks of 1 mV and adds 0.6 mV rms of rounding to a
* sigma of about 9 mV.
vramp ramp_base 0 0.1
xramp1 ramp_src ramp_base ramp_row tconv={tconv} slope={trip_slope} tend={tconv+120*period}
vcol col_base 0 0.9
xcol1 col_src col_base column_row tstep={tconv-165n} level={trip_level} tend={tconv+120*period}

xcol ramp_a col_a vbias_a vbn_a vbp_a vcas_a vidle_a clk_a sample_a preset_a cmp_en_a pump_coarse_a pump_fine_a pump_trim_a conv_a
+ dec_a crossed_a latch_en_a vc_a vdda 0 column_core

* probes
.model probe adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aprobe [clk_a conv_a crossed_a] [clk conv crossed] probe

* The record stops at the first low clock after CROSSED rises, or 60 clocks into CONV, which covers trips from
* -48 mV to +68 mV.
.tran 0.5n {tconv+60*period}
.csparam tstart={tconv}
.control
* trtol 4, not the 1 that the probe bridges force: the 20 samples read as at
* trtol 1 or one search step higher, within one step of reltol 1e-5 runs of the
* three that moved, in about two thirds of the time. trtol 7 stopped at a
* near-balanced compare.
set xtrtol=4
save v(crossed_a) v(clk_a)
stop when time > $&tstart when v(crossed_a) > 0.6 when v(clk_a) < 0.3
run
eprvcd clk conv crossed > probes.vcd
.endc
.end
