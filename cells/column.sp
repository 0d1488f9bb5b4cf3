* column: one converter column, wiring only
* The wire capacitors are estimates for a 10 um column pitch and are no devices.

.subckt column_core ramp col vbias vbn vbp vcas vidle clk sample preset cmp_en pump_coarse pump_fine pump_trim conv
+ dec crossed latch_en vc vdd vss
xsampler ramp col vbias sample gp gn vss sampler
xcomparator gp gn vc vbias sample clkc clr dec vdd vss comparator
xsources vbn vbp sc sf st yc yf yt vdd vss pump_sources
xswitches sc sf st yc yf yt vcas vidle upc dnc upf dnf upt dnt preset vc vbias vdd vss pump_switches
xlogic clk sample cmp_en pump_coarse pump_fine pump_trim conv dec clkc clr upc dnc upf dnf upt dnt crossed latch_en vdd vss
+ column_logic

* estimated wire loads
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_vc vc vss 2f
cw_clkc clkc vss 3f
cw_dec dec vss 3f
cw_up upf vss 1f
cw_dn dnf vss 1f
cw_sc sc vss 0.5f
cw_sf sf vss 0.5f
cw_st st vss 0.5f
cw_yc yc vss 0.5f
cw_yf yf vss 0.5f
cw_yt yt vss 0.5f
.ends column_core

.subckt column ramp col vbias vbn vbp vcas vidle clk sample preset cmp_en pump_coarse pump_fine pump_trim conv
+ g7 g6 g5 g4 g3 g2 g1 g0 q7 q6 q5 q4 q3 q2 q1 q0 dec crossed vc vdd vss
xcore ramp col vbias vbn vbp vcas vidle clk sample preset cmp_en pump_coarse pump_fine pump_trim conv
+ dec crossed latch_en vc vdd vss column_core

* count latches
xq7 g7 latch_en q7 vdd vss count_latch
xq6 g6 latch_en q6 vdd vss count_latch
xq5 g5 latch_en q5 vdd vss count_latch
xq4 g4 latch_en q4 vdd vss count_latch
xq3 g3 latch_en q3 vdd vss count_latch
xq2 g2 latch_en q2 vdd vss count_latch
xq1 g1 latch_en q1 vdd vss count_latch
xq0 g0 latch_en q0 vdd vss count_latch

* estimated wire loads
cw_latch_en latch_en vss 10f
.ends column
