* model block run: comparator input-referred noise from .noise, an estimate for a clocked circuit

.param period=10n

* supplies, bias and VC
vdd vdd 0 {vdd}
vvbias vbias 0 0.45
vvc vc 0 0.45
vclr clr 0 0
vsample sample 0 0

* noise copy: clock high, so the tail conducts and the input pair drives DIP and DIN
* Both outputs are held at 0.3 V, where the second stage starts to take over, because
* at a plain operating point they would rise to the tail and leave no gain. The held
* currents are read through noiseless current-controlled sources.
vclk_noise clk_noise 0 {vdd}
vgp gp 0 dc 0.45 ac 1
vgn gn 0 0.45
vhold hold 0 0.3
vheld_dip xnoise.dip hold 0
vheld_din xnoise.din hold 0
hdip out_dip 0 vheld_dip 1k
hdin out_din 0 vheld_din 1k
xnoise gp gn vc vbias sample clk_noise clr dec_noise vdd 0 comparator
cw_dec_noise dec_noise 0 3f

* timing copy: one compare, from which the integration time is read
vclk_time clk_time_src 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
xbclk clk_time clk_time_src vdd 0 sg13g2_buf_4
xtime gp gn vc vbias sample clk_time clr dec_time vdd 0 comparator
cw_dec_time dec_time 0 3f

.csparam supply={vdd}
.control
set num_threads=1

* integration time from the clock edge to DIP halfway up
tran 10p 5n
let half = supply / 2
meas tran edge when v(clk_time)=$&half rise=1
meas tran integrated when v(xtime.dip)=$&half rise=1
let integration_ns = 1e9 * (integrated - edge)
echo "integration_ns = $&integration_ns"
let band = 1 / (2 * (integrated - edge))

* input-referred noise from a row rate to the integration bandwidth
* Flicker below one row (324 clocks) is tracked by the row refresh.
let row_rate = 1 / (324 * 10n)
noise v(out_dip, out_din) vgp dec 20 $&row_rate $&band 1
setplot noise2
let noise_uv = 1e6 * inoise_total
echo "noise_gate_uv = $&noise_uv"
.endc
.end
