* comparator trip after compares every four clocks against one compare after a long idle
* slow_cold, nominal devices; the gates are driven, so only the comparator's own state can differ between the two patterns
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/comparator.sp
.param vsup=1.08
.temp 0
vsup_cmp vdd_cmp 0 {vsup}
vsup_drv vdd 0 {vsup}
vgnd vss 0 0
vb vbias 0 0.45
vvc vc 0 0.45
vgp gp_in 0 0.45
vgn gn 0 0.45
rgp gp_in gp 100
vclr clr 0 0
* pattern A: compares at 40 ns spacing from 20 ns to 820 ns; pattern B: one compare at 820 ns
vclk clk_in 0 pulse(0 {vsup} 20n 50p 50p 5n 40n)
xclk clkc clk_in vdd vss sg13g2_buf_2
x1 gp gn vc vbias vdd_cmp clkc clr dec vdd_cmp vss comparator
xc_load dec vss cap_cmim w=2.2u l=2.2u
.option method=gear reltol=1e-4
.control
save v(dec) v(clkc)
foreach pat a b
  if $pat eq b
    alter @vclk[pulse] = [ 0 1.08 820n 50p 50p 5n 2u ]
  end
  set lo = -3m
  set hi = 3m
  repeat 14
    let s = ($lo + $hi)/2
    let v = 0.45 + s
    alter @vgp[dc] = $&v
    tran 20p 824n 780n
    meas tran decv find v(dec) at=824n
    if decv > 0.54
      set hi = "$&s"
    else
      set lo = "$&s"
    end
    destroy all
  end
  echo pattern $pat trip between $lo and $hi
end
.endc
.end
