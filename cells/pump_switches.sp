* pump_switches: steering cascodes, their gate drivers, preset and the hold capacitor

* Gate drive for a sink leg's two cascodes: gate_vc at VCAS while control is
* high, gate_idle at VCAS while it is low, ground otherwise. NMOS pass VCAS with
* 0.6 V of drive at slow_cold, where a PMOS from VCAS would hardly turn on.
.subckt steer_sink_gates control gate_vc gate_idle vcas vdd vss
xinvp control_bar control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xinvn control_bar control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xvcon gate_vc control vcas vss sg13_lv_nmos w=0.3u l=0.13u    $ a few fF of cascode gate within a quarter clock
xvcoff gate_vc control_bar vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as xvcon, for equal edges
xidleon gate_idle control_bar vcas vss sg13_lv_nmos w=0.3u l=0.13u    $ as xvcon
xidleoff gate_idle control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as xvcoff
.ends steer_sink_gates

* Gate drive for a source leg's two cascodes: VCAS when on, VDD when off.
.subckt steer_source_gates control gate_vc gate_idle vcas vdd vss
xinvp control_bar control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xinvn control_bar control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xvcon gate_vc control vcas vss sg13_lv_nmos w=0.3u l=0.13u    $ pulls to VCAS only, never below it
xvcoff gate_vc control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xidleon gate_idle control_bar vcas vss sg13_lv_nmos w=0.3u l=0.13u    $ as xvcon
xidleoff gate_idle control_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as xvcoff
.ends steer_source_gates

.subckt pump_switches sc sf st yc yf yt vcas vidle upc dnc upf dnf upt dnt preset vc vbias vdd vss

* Each leg's current always flows through one of two equal cascodes, to VC or
* to VIDLE, a line of its own at VBIAS's level, so the mirror node under them
* holds its potential and no node swings between VC and another level. An up
* and a down step then carry the same charge at any VC, and the idle current
* stays off VBIAS. With the idle twins on the rails instead, their other drain
* voltage moved the mirror node by tens of mV at every swap, and 2 fF more on
* the trim mirror nodes took the ratio of trim steps to 1.44 at fast_hot.

* coarse leg
xcoarseupgates upc gcu gcui vcas vdd vss steer_source_gates
xcoarsedowngates dnc gcd gcdi vcas vdd vss steer_sink_gates
xcoarseup vc gcu sc vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    $ short, for a small gate whose swing to VCAS kicks that line little
xcoarseupidle vidle gcui sc vdd sg13_lv_pmos w=2.4u l=0.13u ng=2    $ equal to xcoarseup
xcoarsedown vc gcd yc vss sg13_lv_nmos w=4.8u l=0.5u ng=4    $ keeps the mirror drain near 0.2 V, as a halo NMOS mirror gains 20 % over the VC range
xcoarsedownidle vidle gcdi yc vss sg13_lv_nmos w=4.8u l=0.5u ng=4    $ equal to xcoarsedown

* fine leg
xfineupgates upf gfu gfui vcas vdd vss steer_source_gates
xfinedowngates dnf gfd gfdi vcas vdd vss steer_sink_gates
xfineup vc gfu sf vdd sg13_lv_pmos w=1.2u l=0.5u    $ 4 trim cascodes
xfineupidle vidle gfui sf vdd sg13_lv_pmos w=1.2u l=0.5u    $ equal to xfineup
xfinedown vc gfd yf vss sg13_lv_nmos w=0.6u l=0.5u    $ 1/8 of the coarse cascode
xfinedownidle vidle gfdi yf vss sg13_lv_nmos w=0.6u l=0.5u    $ equal to xfinedown

* trim leg
xtrimupgates upt gtu gtui vcas vdd vss steer_source_gates
xtrimdowngates dnt gtd gtdi vcas vdd vss steer_sink_gates
xtrimup vc gtu st vdd sg13_lv_pmos w=0.3u l=0.5u    $ low density for a low VSG
xtrimupidle vidle gtui st vdd sg13_lv_pmos w=0.3u l=0.5u    $ equal to xtrimup
xtrimdown vc gtd yt vss sg13_lv_nmos w=0.15u l=0.5u    $ minimum width, little overlap charge on VC
xtrimdownidle vidle gtdi yt vss sg13_lv_nmos w=0.15u l=0.5u    $ equal to xtrimdown

* preset
xpresetp preset_bar preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ inverter, 2:1 for equal edges
xpresetn preset_bar preset vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xpresetswitchn vc preset vbias vss sg13_lv_nmos w=1u l=0.13u    $ transmission gate, as neither device alone passes 0.45 V at slow_cold
xpresetswitchp vc preset_bar vbias vdd sg13_lv_pmos w=0.3u l=0.13u    $ narrow for leakage, it only helps the NMOS near 0.45 V

* hold capacitor
xhold vc vss cap_cmim w=25.82u l=25.82u    $ 1 pF

.ends pump_switches
