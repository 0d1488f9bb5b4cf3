* snipslope pump steps: coarse, fine and trim up and down with VC preset 0.1 V below, at and 0.1 V above VBIAS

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
vlow vbias_low 0 0.35
vmid vbias_mid 0 0.45
vhigh vbias_high 0 0.55

* controls, one 10 ns clock each, through kit buffers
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

* three pumps
xsourceslow vbn vbp sc_low sf_low st_low yc_low yf_low yt_low vdd 0 pump_sources
xswitcheslow sc_low sf_low st_low yc_low yf_low yt_low vcas vidle upc dnc upf dnf upt dnt preset vc_low vbias_low vdd 0 pump_switches
xsourcesmid vbn vbp sc_mid sf_mid st_mid yc_mid yf_mid yt_mid vdd 0 pump_sources
xswitchesmid sc_mid sf_mid st_mid yc_mid yf_mid yt_mid vcas vidle upc dnc upf dnf upt dnt preset vc_mid vbias_mid vdd 0 pump_switches
xsourceshigh vbn vbp sc_high sf_high st_high yc_high yf_high yt_high vdd 0 pump_sources
xswitcheshigh sc_high sf_high st_high yc_high yf_high yt_high vcas vidle upc dnc upf dnf upt dnt preset vc_high vbias_high vdd 0 pump_switches

.tran 50p 800n

.control
save v(vc_low) v(vc_mid) v(vc_high)
run
let worst = 1
foreach level low mid high
  meas tran vc0 find v(vc_$level) at=190n
  meas tran vc1 find v(vc_$level) at=290n
  meas tran vc2 find v(vc_$level) at=390n
  meas tran vc3 find v(vc_$level) at=490n
  meas tran vc4 find v(vc_$level) at=590n
  meas tran vc5 find v(vc_$level) at=690n
  meas tran vc6 find v(vc_$level) at=790n
  let coarse_up_mv = 1e3 * (vc1 - vc0)
  let coarse_down_mv = 1e3 * (vc1 - vc2)
  let fine_up_mv = 1e3 * (vc3 - vc2)
  let fine_down_mv = 1e3 * (vc3 - vc4)
  let trim_up_mv = 1e3 * (vc5 - vc4)
  let trim_down_mv = 1e3 * (vc5 - vc6)
  echo level $level
  print vc0 coarse_up_mv coarse_down_mv fine_up_mv fine_down_mv trim_up_mv trim_down_mv

* the larger of up over down and down over up, for the fine and trim legs
  let fine_ratio = fine_up_mv / fine_down_mv
  if fine_ratio < 1
    let fine_ratio = 1 / fine_ratio
  end
  let trim_ratio = trim_up_mv / trim_down_mv
  if trim_ratio < 1
    let trim_ratio = 1 / trim_ratio
  end
  if fine_ratio > worst
    let worst = fine_ratio
  end
  if trim_ratio > worst
    let worst = trim_ratio
  end
end
let pump_step_ratio = worst
print pump_step_ratio
.endc
.end
