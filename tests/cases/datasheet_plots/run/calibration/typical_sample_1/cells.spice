* The cells of bench calibration
* comparator, extracted by Magic
.subckt comparator gp gn vc vbias sample clkc clr dec vdd vss
.ends comparator
* sampler
.subckt sampler ramp col vbias sample gp gn vss
.ends sampler
