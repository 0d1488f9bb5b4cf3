* comparator trip point and compensation gain
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/comparator.sp

.param vsup=1.2
.temp 27
.param vb=0.45
.csparam vsup_v={vsup}

* supplies
vsup_cmp vdd_cmp 0 {vsup}
vsup_drv vdd 0 {vsup}
vgnd vss 0 0

* bias and hold capacitor
vbias_src vbias_in 0 {vb}
xr_bias vbias_in vbias vss rppd w=0.5u l=20u
xc_bias vbias vss cap_cmim w=25.8u l=25.8u
vvc_src vc_in 0 {vb}
xr_vc vc_in vc vss rppd w=0.5u l=20u
xc_hold vc vss cap_cmim w=25.8u l=25.8u

* ramp steps once the sample opens
vramp ramp_in 0 pulse(0.5 0.5 10.5n 0.1n 0.1n 1u 2u)
xr_ramp ramp_in ramp vss rppd w=0.5u l=0.5u
vcol col_in 0 0.5
xr_col col_in col vss rppd w=0.5u l=0.5u
xc_ramp_line ramp vss cap_cmim w=25.8u l=25.8u
xc_col_line col vss cap_cmim w=25.8u l=25.8u

* input network
xc_ramp ramp gp cap_cmim w=10u l=10u
xc_col col gp cap_cmim w=10u l=10u
xc_gn gn vss cap_cmim w=14.14u l=14.14u
xm_swp gp sample vbias vss sg13_lv_nmos w=0.45u l=0.3u
xm_swn gn sample vbias vss sg13_lv_nmos w=0.45u l=0.3u

* one compare after the sample, through kit cells
vclk clk_in 0 pwl(0 0 12n 0 12.1n {vsup} 16n {vsup} 16.1n 0)
xclk clkc clk_in vdd vss sg13g2_buf_2
vsam sam_in 0 pwl(0 {vsup} 10n {vsup} 10.1n 0)
xsam sample sam_in vdd vss sg13g2_buf_2

* device under test and its load
x1 gp gn vc vbias sample clkc sample dec vdd_cmp vss comparator
xload dec_b dec vdd vss sg13g2_inv_1
xc_load dec vss cap_cmim w=2.2u l=2.2u

.option method=gear reltol=1e-4
.control
save v(gp) v(gn) v(dec)
* Loop state is kept in shell variables, because each tran opens a new plot.
set vc_list = ( 0.2 0.3 0.4 0.45 0.5 0.6 0.7 )
set have_prev = 0
foreach vc_value $vc_list
  alter @vvc_src[dc] = $vc_value
  set lo = -0.5
  set hi = 0.5
  set dlo = 0
  set dhi = 0
  let k = 0
  repeat 17
    let s = ($lo + $hi)/2
    let v2 = 0.5 + s
    alter @vramp[pulse] = [ 0.5 $&v2 10.5n 0.1n 0.1n 1u 2u ]
    tran 10p 15n
    meas tran decv find v(dec) at=15n
    meas tran gpv find v(gp) at=11.9n
    meas tran gnv find v(gn) at=11.9n
    let d = gpv - gnv
    if decv > $&vsup_v/2
      set hi = "$&s"
      set dhi = "$&d"
    else
      set lo = "$&s"
      set dlo = "$&d"
    end
    destroy all
  end
  let offset_mv = -500*($dlo + $dhi)
  echo "vc $vc_value offset_mv $&offset_mv"
  if $have_prev > 0
    let kc = (offset_mv - $prev_offset)/($vc_value - $prev_vc)/1000
    echo "kc $prev_vc to $vc_value $&kc"
  end
  if $vc_value = 0.45
    set center_offset = "$&offset_mv"
  end
  set prev_offset = "$&offset_mv"
  set prev_vc = $vc_value
  set have_prev = 1
  if $vc_value = 0.2
    set offset_low = "$&offset_mv"
  end
end
let reach_up = $prev_offset - $center_offset
let reach_down = $offset_low - $center_offset
echo "reach_mv vc 0.7: $&reach_up  vc 0.2: $&reach_down"
.endc
.end
