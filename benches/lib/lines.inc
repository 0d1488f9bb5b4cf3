* column lines: supplies, clock, bias lines, shared bias, ramp and column

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* clock, 100 ps edges through 50 ohm, 100 ps after the time grid of the rows
* A kit sg13g2_buf_4 here gave the column 10-90 % edges of 82 ps rising and 66 ps falling at slow_cold (57 and
* 45 ps at typical) about 110 ps after its input, and its inner node took a third of a calibration run's CPU
* time (doc/design_notes.md). The ramp is the buffer's slow_cold edge at every corner, so the column's clock
* is never sharper than a kit buffer's.
vclk clk_src 0 pulse(0 {vdd} 100p 100p 100p {period/2-100p} {period})
rclk clk_src clk_a 50

* bias lines from the array's drivers
* Each line is one column's share of a 20 ohm driver across 1000 columns, so
* 20 kohm, with the column's own decoupling.
vvbias vbias_src 0 0.45
rvbias vbias_src vbias_a 20k
xcvbias vbias_a 0 cap_cmim w=20u l=20u
vvcas vcas_src 0 0.45
rvcas vcas_src vcas_a 20k
xcvcas vcas_a 0 cap_cmim w=20u l=20u
vvidle vidle_src 0 0.45
rvidle vidle_src vidle_a 20k
xcvidle vidle_a 0 cap_cmim w=20u l=20u

* shared bias
xbias vbn_a vbp_a vddb 0 bias

* ramp and column lines
rramp ramp_src ramp_a {ramp_r}
cramp ramp_a 0 1p
rcol col_src col_a {col_r}
ccol col_a 0 1p
