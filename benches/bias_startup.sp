* snipslope bias start-up under an array's load: time from supply to the pump currents of one column

* One column's mirrors carry their currents into fixed drains at their
* operating levels. The mirror gates of 999 more columns hang on VBP and VBN as
* lumped devices of the same length and total width, which is about 1 nF a line.
vdd vdd 0 pwl(0 0 1u {vdd})
xbias vbn vbp vdd 0 bias
xsources vbn vbp sc sf st yc yf yt vdd 0 pump_sources

* drains at their operating levels
vsc sc_level sc 0
vsf sf_level sf 0
vyc yc yc_level 0
vyf yf yf_level 0
esc sc_level 0 vdd 0 0.7
esf sf_level 0 vdd 0 0.7
vyclevel yc_level 0 0.2
vyflevel yf_level 0 0.2
vst st vdd 0
vyt yt 0 0

* the array's other mirror gates
xloadp vdd vbp vdd vdd sg13_lv_pmos w=36963u l=4u ng=999    $ 999 columns of 37 um of 4 um PMOS gate
xloadn 0 vbn 0 0 sg13_lv_nmos w=9241u l=16u ng=999    $ 999 columns of 9.25 um of 16 um NMOS gate

.tran 1u 3m
.control
save i(vsf) i(vyf)
run
meas tran up_final find i(vsf) at=3m
meas tran down_final find i(vyf) at=3m
let up_level = 0.99 * up_final
let down_level = 0.99 * down_final
meas tran up_time when i(vsf)=up_level cross=last
meas tran down_time when i(vyf)=down_level cross=last
let fine_up_na = abs(1e9 * up_final)
let fine_down_na = abs(1e9 * down_final)
let bias_settle_us = 1e6 * up_time
if down_time > up_time
  let bias_settle_us = 1e6 * down_time
end
print fine_up_na fine_down_na bias_settle_us
.endc
.end
