* column rig: sequencer through d_cosim, kit buffers, probes
* Node names without a suffix are XSPICE digital nodes, which the probes dump; analog nets end in _a.

* control inputs through 1 kohm
* rst_n rises at trst, and once more one clock after trst_again if a deck
* sets it inside the record; the deck gives row_start and trim_hold
.param trst_again=1
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {vdd} {trst_again} {vdd} {trst_again+100p} 0
+ {trst_again+period} 0 {trst_again+period+100p} {vdd})
rrst rst_src rst_n_a 1k
rrow row_src row_start_a 1k
rhold hold_src trim_hold_a 1k
crst rst_n_a 0 5f
crow row_start_a 0 5f
chold trim_hold_a 0 5f

* sequencer and bench count
.model probe adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aclk [clk_a rst_n_a row_start_a trim_hold_a] [clk rst_n row_start trim_hold] probe
aseq [clk rst_n row_start trim_hold] [preset_n sample_n cmp_en pump_coarse pump_fine pump_trim conv ready g7 g6 g5 g4 g3 g2 g1 g0] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_bench"] delay=10p
adrive [preset_n sample_n cmp_en pump_coarse pump_fine pump_trim conv ready]
+ [preset_d sample_d cmp_en_d pump_coarse_d pump_fine_d pump_trim_d conv_d ready_a] drive
cready ready_a 0 5f

* probes
ainv_preset preset_n preset probe_inverter
ainv_sample sample_n sample probe_inverter
.model probe_inverter d_inverter rise_delay=1p fall_delay=1p

* column output probes
aprobe [dec_a crossed_a] [dec crossed] probe

* line drivers, one kit cell a control
* PRESET and SAMPLE come inverted from the bench top, so these two are inverters.
xbpreset preset_a preset_d vddd 0 sg13g2_inv_2
xbsample sample_a sample_d vddd 0 sg13g2_inv_2
xbcmp cmp_en_a cmp_en_d vddd 0 sg13g2_buf_2
xbpc pump_coarse_a pump_coarse_d vddd 0 sg13g2_buf_2
xbpf pump_fine_a pump_fine_d vddd 0 sg13g2_buf_2
xbpt pump_trim_a pump_trim_d vddd 0 sg13g2_buf_2
xbconv conv_a conv_d vddd 0 sg13g2_buf_2

* array line loads, 20 fF a line
cl_clk clk_a 0 20f
cl_sample sample_a 0 20f
cl_preset preset_a 0 20f
cl_cmp cmp_en_a 0 20f
cl_pc pump_coarse_a 0 20f
cl_pf pump_fine_a 0 20f
cl_pt pump_trim_a 0 20f
cl_conv conv_a 0 20f
