* one row of ramp and column, added in series on their bench sources

* The ramp starts to rise as CONV rises, and after the row returns to its start exponentially, as through an RC
* of time constant treturn.
.subckt ramp_row out in params: tconv=1u slope=3.125m tend=2u treturn=3n
vrise mid in pwl(0 0 {tconv} 0 {tend} {slope*(tend-tconv)/period})
vreturn out mid exp(0 {-slope*(tend-tconv)/period} {tend} {treturn} 1 1)
.ends ramp_row

* The column falls by the signal after the row's last refresh compare and returns to reset after the row.
.subckt column_row out in params: tstep=1u level=0.1 tend=2u
vrow in out pwl(0 0 {tstep} 0 {tstep+1n} {level} {tend} {level} {tend+1n} 0)
.ends column_row

* row_start, high for one clock across the rising edge before the row's first falling edge
.subckt row_pulse out in params: trow=1u
vrow out in pwl(0 0 {trow-7n} 0 {trow-6.9n} {vdd} {trow+3n} {vdd} {trow+3.1n} 0)
.ends row_pulse
