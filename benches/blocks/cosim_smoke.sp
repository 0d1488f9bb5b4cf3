* snipslope sequencer and Gray count through d_cosim, smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27

.param supply=1.2
.param period=10n

vdd vdd 0 {supply}

* Bench sources
* rst_n is released 2 ns after a rising edge, and row_start is high for one
* clock from the falling edge of clock 199, so the row starts at clock 200.
vclock clock_source 0 pulse(0 {supply} 0 50p 50p {period/2-50p} {period})
vreset reset_source 0 pwl(0 0 102n 0 102.05n {supply})
vrow row_source 0 pwl(0 0 2085n 0 2085.05n {supply} 2095n {supply} 2095.05n 0)
vhold hold_source 0 0

* Source resistance, about 50 ohm
xrclock clock_source clock_pin 0 rsil w=1u l=6u
xrreset reset_source reset_pin 0 rsil w=1u l=6u
xrrow row_source row_pin 0 rsil w=1u l=6u
xrhold hold_source hold_pin 0 rsil w=1u l=6u

xbclock clk clock_pin vdd 0 sg13g2_buf_2
xbreset rst_n reset_pin vdd 0 sg13g2_buf_2
xbrow row_start row_pin vdd 0 sg13g2_buf_2
xbhold trim_hold hold_pin vdd 0 sg13g2_buf_2

* Into the digital domain
ainputs [clk rst_n row_start trim_hold] [clk_d rst_d row_d hold_d] input_bridge
.model input_bridge adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p

* Sequencer and Gray count in Icarus
adut [clk_d rst_d row_d hold_d]
+ [preset_d sample_d cmp_en_d coarse_d fine_d trim_d conv_d ready_d
+  g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d] column_bench
.model column_bench d_cosim simulation="ivlng" sim_args=["column_bench"] delay=10p

* Back to analog with real edges
aoutputs [preset_d sample_d cmp_en_d coarse_d fine_d trim_d conv_d ready_d
+ g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d]
+ [preset_a sample_a cmp_en_a coarse_a fine_a trim_a conv_a ready_a
+  g7_a g6_a g5_a g4_a g3_a g2_a g1_a g0_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ t_rise=100p t_fall=100p

* One kit buffer per output, each with a small load
.subckt driven_line in out vdd vss
xbuffer out in vdd vss sg13g2_buf_2
xload out vss cap_cmim w=2u l=2u
.ends

xpreset preset_a preset vdd 0 driven_line
xsample sample_a sample vdd 0 driven_line
xcmp_en cmp_en_a cmp_en vdd 0 driven_line
xcoarse coarse_a pump_coarse vdd 0 driven_line
xfine fine_a pump_fine vdd 0 driven_line
xtrim trim_a pump_trim vdd 0 driven_line
xconv conv_a conv vdd 0 driven_line
xready ready_a ready vdd 0 driven_line
xg7 g7_a gray7 vdd 0 driven_line
xg6 g6_a gray6 vdd 0 driven_line
xg5 g5_a gray5 vdd 0 driven_line
xg4 g4_a gray4 vdd 0 driven_line
xg3 g3_a gray3 vdd 0 driven_line
xg2 g2_a gray2 vdd 0 driven_line
xg1 g1_a gray1 vdd 0 driven_line
xg0 g0_a gray0 vdd 0 driven_line

.options method=gear reltol=1e-4

.control
save clk rst_n preset sample cmp_en pump_coarse pump_fine pump_trim conv ready
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
tran 0.5n 5.4u

* Clock numbers count falling edges after reset release
meas tran release when v(rst_n)=0.6 rise=1
meas tran first_fall when v(clk)=0.6 fall=1 td=$&release
meas tran preset_fall when v(preset)=0.6 fall=1
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran row_sample_rise when v(sample)=0.6 rise=1 td=$&ready_rise
meas tran conv_rise when v(conv)=0.6 rise=1
meas tran conv_fall when v(conv)=0.6 fall=1
let preset_clock = 1 + floor((preset_fall - first_fall) / 10n + 0.5)
let ready_clock = 1 + floor((ready_rise - first_fall) / 10n + 0.5)
let row_clock = 1 + floor((row_sample_rise - first_fall) / 10n + 0.5)
let conv_rise_clock = 1 + floor((conv_rise - first_fall) / 10n + 0.5)
let conv_fall_clock = 1 + floor((conv_fall - first_fall) / 10n + 0.5)
let ready_delay_ps = (ready_rise - first_fall - 166 * 10n) * 1e12
print preset_clock ready_clock row_clock conv_rise_clock conv_fall_clock ready_delay_ps

* Gray count read at the rising edge of the k-th clock of conv
foreach k 0 1 2 100 254 255 263
  let t = conv_rise + $k * 10n + 4n
  let code = 0
  let bit = 0
  foreach b 7 6 5 4 3 2 1 0
    meas tran level find v(gray$b) at=$&t
    let bit = abs(bit - (level gt 0.6))
    let code = code + bit * 2^$b
  end
  echo count at conv clock $k = $&code
end
.endc

.end
