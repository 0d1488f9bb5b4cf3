* model block run: settled fraction of each pump leg's current after a 1 us supply ramp, 1000 columns of mirror gates

* One column's mirrors carry their currents into fixed drains at their
* operating levels. The mirror gates of 999 more columns hang on VBP and VBN as
* lumped devices of the same length and total width, which is about 1 nF a line.
vdd vdd 0 pwl(0 0 1u {vdd})
xbias vbn vbp vdd 0 bias
xsources vbn vbp sc sf st yc yf yt vdd 0 pump_sources

* drains at their operating levels
vsc sc_level sc 0
vsf sf_level sf 0
vst st_level st 0
vyc yc yc_level 0
vyf yf yf_level 0
vyt yt yt_level 0
esc sc_level 0 vdd 0 0.7
esf sf_level 0 vdd 0 0.7
est st_level 0 vdd 0 0.7
vyclevel yc_level 0 0.2
vyflevel yf_level 0 0.2
vytlevel yt_level 0 0.2

* the array's other mirror gates
xloadp vdd vbp vdd vdd sg13_lv_pmos w=36963u l=4u ng=999    $ 999 columns of 37 um of 4 um PMOS gate
xloadn 0 vbn 0 0 sg13_lv_nmos w=9241u l=16u ng=999    $ 999 columns of 9.25 um of 16 um NMOS gate

.control
set num_threads=1
save i(vsc) i(vsf) i(vst) i(vyc) i(vyf) i(vyt)
tran 1u 3m

* Each current is read against its own value at 3 ms. A stopped transient
* prints words, so the figures fail to read.
let last = time[length(time) - 1]
set legs = ( coarse fine trim )
set up_sources = ( vsc vsf vst )
set down_sources = ( vyc vyf vyt )
let index = 0
foreach leg $legs
  let index = index + 1
  set up_source = $up_sources[$&index]
  set down_source = $down_sources[$&index]
  meas tran up_final find i($up_source) at=3m
  meas tran down_final find i($down_source) at=3m
  foreach at_us 20 50 100 150 200 300 400 500 600 800 1000 1200 1500 2000 3000
    let at_time = $at_us * 1e-6
    meas tran up_now find i($up_source) at=$&at_time
    meas tran down_now find i($down_source) at=$&at_time
    let up_fraction = up_now / up_final
    let down_fraction = down_now / down_final
    if last < 2.999m
      echo "bias_{$leg}_up_t{$at_us}us = stopped"
    else
      echo "bias_{$leg}_up_t{$at_us}us = $&up_fraction"
      echo "bias_{$leg}_down_t{$at_us}us = $&down_fraction"
    end
  end
  let up_na = abs(1e9 * up_final)
  let down_na = abs(1e9 * down_final)
  echo "bias_{$leg}_up_final_na = $&up_na"
  echo "bias_{$leg}_down_final_na = $&down_na"
end
.endc
.end
