* snipslope column_logic and count latches with the sequencer through d_cosim

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/column_logic.sp
.include ../../cells/count_latch.sp
.temp 27

.param supply=1.2
.param period=10n

vdd vdd 0 {supply}

* Bench sources
* Clock n falls at 95 ns + n * 10 ns and rises 5 ns later. Rows start at
* clocks 200, 525 and 850.
vclock clock_source 0 pulse(0 {supply} 0 50p 50p {period/2-50p} {period})
vreset reset_source 0 pwl(0 0 102n 0 102.05n {supply})
vrow row_source 0 pwl(0 0 2085n 0 2085.05n {supply} 2095n {supply} 2095.05n 0
+ 5335n 0 5335.05n {supply} 5345n {supply} 5345.05n 0
+ 8585n 0 8585.05n {supply} 8595n {supply} 8595.05n 0)
vhold hold_source 0 0

* Comparator stand-in, 1 ns after a rising edge
* High from the compare of the second calibration cycle (clock 37) to the
* next sample, then a crossing at count 100 of the first row (clock 360),
* none in the second row, and a decision already high when the third row's
* conv rises (settle compare at clock 909).
vdec dec_source 0 pwl(0 0 471n 0 471.05n {supply} 556n {supply} 556.05n 0
+ 3701n 0 3701.05n {supply} 5346n {supply} 5346.05n 0
+ 9191n 0 9191.05n {supply})

* Source resistance, about 50 ohm
xrclock clock_source clock_pin 0 rsil w=1u l=6u
xrreset reset_source reset_pin 0 rsil w=1u l=6u
xrrow row_source row_pin 0 rsil w=1u l=6u
xrhold hold_source hold_pin 0 rsil w=1u l=6u
xrdec dec_source dec_pin 0 rsil w=1u l=6u

xbclock clk clock_pin vdd 0 sg13g2_buf_2
xbreset rst_n reset_pin vdd 0 sg13g2_buf_2
xbrow row_start row_pin vdd 0 sg13g2_buf_2
xbhold trim_hold hold_pin vdd 0 sg13g2_buf_2
xbdec dec dec_pin vdd 0 sg13g2_buf_1

* Sequencer and Gray count in Icarus
ainputs [clk rst_n row_start trim_hold] [clk_d rst_d row_d hold_d] input_bridge
.model input_bridge adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p

adut [clk_d rst_d row_d hold_d]
+ [preset_d sample_d cmp_en_d coarse_d fine_d trim_d conv_d ready_d
+  g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d] column_bench
.model column_bench d_cosim simulation="ivlng" sim_args=["column_bench"] delay=10p

aoutputs [sample_d cmp_en_d coarse_d fine_d trim_d conv_d
+ g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d]
+ [sample_a cmp_en_a coarse_a fine_a trim_a conv_a
+  g7_a g6_a g5_a g4_a g3_a g2_a g1_a g0_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=100p t_fall=100p

xbsample sample sample_a vdd 0 sg13g2_buf_2
xbcmp_en cmp_en cmp_en_a vdd 0 sg13g2_buf_2
xbcoarse pump_coarse coarse_a vdd 0 sg13g2_buf_2
xbfine pump_fine fine_a vdd 0 sg13g2_buf_2
xbtrim pump_trim trim_a vdd 0 sg13g2_buf_2
xbconv conv conv_a vdd 0 sg13g2_buf_2
xbg7 gray7 g7_a vdd 0 sg13g2_buf_2
xbg6 gray6 g6_a vdd 0 sg13g2_buf_2
xbg5 gray5 g5_a vdd 0 sg13g2_buf_2
xbg4 gray4 g4_a vdd 0 sg13g2_buf_2
xbg3 gray3 g3_a vdd 0 sg13g2_buf_2
xbg2 gray2 g2_a vdd 0 sg13g2_buf_2
xbg1 gray1 g1_a vdd 0 sg13g2_buf_2
xbg0 gray0 g0_a vdd 0 sg13g2_buf_2

* Column logic under test
xlogic clk sample cmp_en pump_coarse pump_fine pump_trim conv dec
+ clkc clr upc dnc upf dnf upt dnt crossed latch_en vdd 0 column_logic

* Next-stage loads: comparator clock and clear, pump switch gates, probe
xload_clkc clkc 0 cap_cmim w=2u l=2u
xload_clr clr 0 cap_cmim w=1.5u l=1.5u
xload_upc upc 0 cap_cmim w=1.5u l=1.5u
xload_dnc dnc 0 cap_cmim w=1.5u l=1.5u
xload_upf upf 0 cap_cmim w=1.5u l=1.5u
xload_dnf dnf 0 cap_cmim w=1.5u l=1.5u
xload_upt upt 0 cap_cmim w=1.5u l=1.5u
xload_dnt dnt 0 cap_cmim w=1.5u l=1.5u
xload_crossed crossed 0 cap_cmim w=1.5u l=1.5u
xload_latch_en latch_en 0 cap_cmim w=2u l=2u

* Count latches, each with its readout load
xlatch7 gray7 latch_en q7 vdd 0 count_latch
xlatch6 gray6 latch_en q6 vdd 0 count_latch
xlatch5 gray5 latch_en q5 vdd 0 count_latch
xlatch4 gray4 latch_en q4 vdd 0 count_latch
xlatch3 gray3 latch_en q3 vdd 0 count_latch
xlatch2 gray2 latch_en q2 vdd 0 count_latch
xlatch1 gray1 latch_en q1 vdd 0 count_latch
xlatch0 gray0 latch_en q0 vdd 0 count_latch
xload_q7 q7 0 cap_cmim w=1.8u l=1.8u
xload_q6 q6 0 cap_cmim w=1.8u l=1.8u
xload_q5 q5 0 cap_cmim w=1.8u l=1.8u
xload_q4 q4 0 cap_cmim w=1.8u l=1.8u
xload_q3 q3 0 cap_cmim w=1.8u l=1.8u
xload_q2 q2 0 cap_cmim w=1.8u l=1.8u
xload_q1 q1 0 cap_cmim w=1.8u l=1.8u
xload_q0 q0 0 cap_cmim w=1.8u l=1.8u

.options method=gear reltol=1e-4

.control
save clk sample cmp_en pump_coarse conv dec clkc clr upc dnc crossed latch_en
+ q7 q6 q5 q4 q3 q2 q1 q0
tran 0.5n 9.25u
let half = 0.6

* Clock gate at the first compare (clock 18) and the first pump clock
meas tran clk_rise_18 when v(clk)=$&half rise=1 td=279n
meas tran clkc_rise_18 when v(clkc)=$&half rise=1
let clkc_delay_ps = (clkc_rise_18 - clk_rise_18) * 1e12
meas tran clkc_during_pump max v(clkc) from=290n to=440n

* Decision clear
meas tran sample_fall when v(sample)=$&half fall=1
meas tran clr_fall when v(clr)=$&half fall=1
let clr_delay_ps = (clr_fall - sample_fall) * 1e12

* Pump gating, dec low over clocks 19 to 34 and high over 38 to 45
meas tran upc_rise when v(upc)=$&half rise=1
meas tran upc_fall when v(upc)=$&half fall=1
let upc_clocks = (upc_fall - upc_rise) / 10n
meas tran dnc_first max v(dnc) from=280n to=450n
meas tran dnc_rise when v(dnc)=$&half rise=1
meas tran dnc_fall when v(dnc)=$&half fall=1
let dnc_clocks = (dnc_fall - dnc_rise) / 10n
meas tran upc_second max v(upc) from=475n to=555n

* Crossing at count 100 of the first row
meas tran dec_rise_row1 when v(dec)=$&half rise=2
meas tran latch_close_row1 when v(latch_en)=$&half fall=1
let dec_to_latch_close_ps = (latch_close_row1 - dec_rise_row1) * 1e12

* Third row, decision already high as conv rises
meas tran conv_rise_row3 when v(conv)=$&half rise=3
meas tran crossed_rise_row3 when v(crossed)=$&half rise=2
let conv_to_crossed_ns = (crossed_rise_row3 - conv_rise_row3) * 1e9

print clkc_delay_ps clkc_during_pump clr_delay_ps upc_clocks dnc_first dnc_clocks upc_second
print dec_to_latch_close_ps conv_to_crossed_ns

* Latched codes: first row (crossing at 100), second row (never crossed),
* third row (stale decision)
foreach t 5000n 8700n 9240n
  let code = 0
  let bit = 0
  foreach b 7 6 5 4 3 2 1 0
    meas tran level find v(q$b) at=$t
    let bit = abs(bit - (level gt half))
    let code = code + bit * 2^$b
  end
  echo latched code at $t = $&code
end
.endc

.end
