* sampler: input coupling caps and the two bias switches
.subckt sampler ramp col vbias sample gp gn vss

* coupling to GP
* 10 um x 10 um gives 150 fF, kT/C near 0.16 mV at the gate and a ratio sigma of 0.14 %
xcr ramp gp cap_cmim w=10u l=10u
xcs col gp cap_cmim w=10u l=10u

* hold on GN
* two units match CR plus CS, so both gates see the same switch charge and kickback
xcb1 gn vss cap_cmim w=10u l=10u
xcb2 gn vss cap_cmim w=10u l=10u

* bias switches
* L = 0.3 um keeps VT low enough to pass 0.45 V from a 1.08 V gate at ss and 0 C
* W = 0.7 um (W/L 2.3): GP settles with tau 3.6 ns at slow_cold, under the 4.5 ns of the plan
xswp gp sample vbias vss sg13_lv_nmos w=0.7u l=0.3u
xswn gn sample vbias vss sg13_lv_nmos w=0.7u l=0.3u
.ends sampler
