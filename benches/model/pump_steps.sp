* model block run: pump steps of each leg up and down, and hold droop, at five VC levels

.param period=10n

* supplies and bias lines
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 bias
vvcas vcas_src 0 0.45
rvcas vcas_src vcas 20k
xcvcas vcas 0 cap_cmim w=20u l=20u
vvidle vidle_src 0 0.45
rvidle vidle_src vidle 20k
xcvidle vidle 0 cap_cmim w=20u l=20u

* VC preset levels, one pump each
vlevel1 level1 0 0.25
vlevel2 level2 0 0.35
vlevel3 level3 0 0.45
vlevel4 level4 0 0.55
vlevel5 level5 0 0.65

* one-clock pump windows through kit buffers
vpreset preset_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vupc upc_src 0 pwl(0 0 200n 0 200.1n {vdd} 210n {vdd} 210.1n 0)
vdnc dnc_src 0 pwl(0 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0)
vupf upf_src 0 pwl(0 0 400n 0 400.1n {vdd} 410n {vdd} 410.1n 0)
vdnf dnf_src 0 pwl(0 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0)
vupt upt_src 0 pwl(0 0 600n 0 600.1n {vdd} 610n {vdd} 610.1n 0)
vdnt dnt_src 0 pwl(0 0 700n 0 700.1n {vdd} 710n {vdd} 710.1n 0)
xbpreset preset preset_src vdd 0 sg13g2_buf_2
xbupc upc upc_src vdd 0 sg13g2_buf_2
xbdnc dnc dnc_src vdd 0 sg13g2_buf_2
xbupf upf upf_src vdd 0 sg13g2_buf_2
xbdnf dnf dnf_src vdd 0 sg13g2_buf_2
xbupt upt upt_src vdd 0 sg13g2_buf_2
xbdnt dnt dnt_src vdd 0 sg13g2_buf_2

* five pumps, each VC with its wire load and the compensation gate that it drives
xsources1 vbn vbp sc1 sf1 st1 yc1 yf1 yt1 vdd 0 pump_sources
xswitches1 sc1 sf1 st1 yc1 yf1 yt1 vcas vidle upc dnc upf dnf upt dnt preset vc1 level1 vdd 0 pump_switches
xsources2 vbn vbp sc2 sf2 st2 yc2 yf2 yt2 vdd 0 pump_sources
xswitches2 sc2 sf2 st2 yc2 yf2 yt2 vcas vidle upc dnc upf dnf upt dnt preset vc2 level2 vdd 0 pump_switches
xsources3 vbn vbp sc3 sf3 st3 yc3 yf3 yt3 vdd 0 pump_sources
xswitches3 sc3 sf3 st3 yc3 yf3 yt3 vcas vidle upc dnc upf dnf upt dnt preset vc3 level3 vdd 0 pump_switches
xsources4 vbn vbp sc4 sf4 st4 yc4 yf4 yt4 vdd 0 pump_sources
xswitches4 sc4 sf4 st4 yc4 yf4 yt4 vcas vidle upc dnc upf dnf upt dnt preset vc4 level4 vdd 0 pump_switches
xsources5 vbn vbp sc5 sf5 st5 yc5 yf5 yt5 vdd 0 pump_sources
xswitches5 sc5 sf5 st5 yc5 yf5 yt5 vcas vidle upc dnc upf dnf upt dnt preset vc5 level5 vdd 0 pump_switches
cw_vc1 vc1 0 2f
cw_vc2 vc2 0 2f
cw_vc3 vc3 0 2f
cw_vc4 vc4 0 2f
cw_vc5 vc5 0 2f

.control
set num_threads=1
save v(vc1) v(vc2) v(vc3) v(vc4) v(vc5)

* steps, VC after each one-clock window less VC before it
tran 0.1n 800n
foreach level 1 2 3 4 5
  meas tran at0 find v(vc$level) at=190n
  meas tran at1 find v(vc$level) at=290n
  meas tran at2 find v(vc$level) at=390n
  meas tran at3 find v(vc$level) at=490n
  meas tran at4 find v(vc$level) at=590n
  meas tran at5 find v(vc$level) at=690n
  meas tran at6 find v(vc$level) at=790n
  let start_mv = 1e3 * at0
  let coarse_up_mv = 1e3 * (at1 - at0)
  let coarse_down_mv = 1e3 * (at2 - at1)
  let fine_up_mv = 1e3 * (at3 - at2)
  let fine_down_mv = 1e3 * (at4 - at3)
  let trim_up_mv = 1e3 * (at5 - at4)
  let trim_down_mv = 1e3 * (at6 - at5)
  echo "pump{$level}_vc_mv = $&start_mv"
  echo "pump{$level}_coarse_up_mv = $&coarse_up_mv"
  echo "pump{$level}_coarse_down_mv = $&coarse_down_mv"
  echo "pump{$level}_fine_up_mv = $&fine_up_mv"
  echo "pump{$level}_fine_down_mv = $&fine_down_mv"
  echo "pump{$level}_trim_up_mv = $&trim_up_mv"
  echo "pump{$level}_trim_down_mv = $&trim_down_mv"
end
destroy all

* droop with every leg idle
alter @vupc[pwl] = [ 0 0 1 0 ]
alter @vdnc[pwl] = [ 0 0 1 0 ]
alter @vupf[pwl] = [ 0 0 1 0 ]
alter @vdnf[pwl] = [ 0 0 1 0 ]
alter @vupt[pwl] = [ 0 0 1 0 ]
alter @vdnt[pwl] = [ 0 0 1 0 ]
* The hold leaks a few pA, so this record runs at a tight tolerance to keep the
* solver's charge error below the leakage.
option reltol=1e-5
tran 10n 5u
foreach level 1 2 3 4 5
  meas tran at0 find v(vc$level) at=1u
  meas tran at1 find v(vc$level) at=5u
  let droop = 1e3 * (at1 - at0) / 4
  echo "pump{$level}_droop_mv_per_us = $&droop"
end
.endc
.end
