* snipslope calibration charge pump

* Steering for a leg's NMOS sink. The VC switch moves only while the VBIAS
* switch is off, so its channel charge is drawn from VC at turn-on and returned
* to VC at turn-off. With any overlap, one of the two goes to VBIAS instead and
* leaves about 0.2 mV on VC per pulse. Four inverters of delay keep the gap
* open at every corner.
.subckt steer_sink control leg vc vbias vdd vss

* delayed copy
xdelay1p d1 control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ small logic, light loads
xdelay1n d1 control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay3p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay4p delayed d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay4n delayed d3 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* VC gate, high while both are high
xnandp1 both_bar control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as the inverter PMOS
xnandp2 both_bar delayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as the inverter PMOS
xnandn1 both_bar control nand_middle vss sg13_lv_nmos w=0.6u l=0.13u    $ stacked, so twice the inverter NMOS
xnandn2 nand_middle delayed vss vss sg13_lv_nmos w=0.6u l=0.13u    $ stacked, so twice the inverter NMOS
xbothp both both_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ inverter, 2:1 for equal edges
xbothn both both_bar vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* VBIAS gate, high while both are low
xnorp1 nor_middle control vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ stacked, so twice the inverter PMOS
xnorp2 neither delayed nor_middle vdd sg13_lv_pmos w=1.2u l=0.13u    $ stacked, so twice the inverter PMOS
xnorn1 neither control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the inverter NMOS
xnorn2 neither delayed vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the inverter NMOS

* switches
xswitchvc vc both leg vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum size, for low leakage, channel charge and leg capacitance
xswitchbias vbias neither leg vss sg13_lv_nmos w=0.15u l=0.13u    $ equal to the VC switch, so their overlap charges on the leg cancel

.ends steer_sink

* Steering for a leg's PMOS source, the mirror image of steer_sink.
.subckt steer_source control leg vc vbias vdd vss

* delayed copy
xdelay1p d1 control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ small logic, light loads
xdelay1n d1 control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay3p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay3n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xdelay4p delayed d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ 2:1 for equal edges
xdelay4n delayed d3 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* VC gate, low while both are high
xnandp1 both_bar control vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as the inverter PMOS
xnandp2 both_bar delayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ as the inverter PMOS
xnandn1 both_bar control nand_middle vss sg13_lv_nmos w=0.6u l=0.13u    $ stacked, so twice the inverter NMOS
xnandn2 nand_middle delayed vss vss sg13_lv_nmos w=0.6u l=0.13u    $ stacked, so twice the inverter NMOS

* VBIAS gate, low while both are low
xnorp1 nor_middle control vdd vdd sg13_lv_pmos w=1.2u l=0.13u    $ stacked, so twice the inverter PMOS
xnorp2 neither delayed nor_middle vdd sg13_lv_pmos w=1.2u l=0.13u    $ stacked, so twice the inverter PMOS
xnorn1 neither control vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the inverter NMOS
xnorn2 neither delayed vss vss sg13_lv_nmos w=0.3u l=0.13u    $ as the inverter NMOS
xeitherp either neither vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ inverter, 2:1 for equal edges
xeithern either neither vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* switches
xswitchvc vc both_bar leg vdd sg13_lv_pmos w=0.15u l=0.13u    $ minimum size, its drain leaks about 7 pA/um into VC at fast_hot
xswitchbias vbias either leg vdd sg13_lv_pmos w=0.15u l=0.13u    $ equal to the VC switch, so their overlap charges on the leg cancel

.ends steer_source

.subckt pump vbn vbp upc dnc upf dnf upt dnt preset vc vbias vdd vss

* Idle current goes to VBIAS, so every pulse also moves the leg node from
* VBIAS to VC and back, and that node's charge lands on VC. Cascodes keep the
* node down to a narrow drain and two minimum switches. Even so, a trim step
* at VC = 0.2 V or 0.7 V keeps its sign only just.

* coarse leg, 8 IP
xcoarsep sc vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=32    $ 32 units of 1u/4u, long for matching
xcoarsepcascode pc vbias sc vdd sg13_lv_pmos w=9.6u l=0.5u ng=8    $ 32 trim cascodes, VSG near 0.4 V leaves the mirror 0.2 V at slow_cold
xcoarsen yc vbn vss vss sg13_lv_nmos w=8u l=16u ng=32    $ 32 units of 0.25u/16u, very long against the halo drain effect
xcoarsencascode nc vbias yc vss sg13_lv_nmos w=4.8u l=0.5u ng=4    $ cascode on VBIAS with its source near 0.2 V, as a halo NMOS mirror gains 20 % over the VC range
xcoarseup upc pc vc vbias vdd vss steer_source
xcoarsedown dnc nc vc vbias vdd vss steer_sink

* fine leg, IP
xfinep sf vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4    $ 4 units
xfinepcascode pf vbias sf vdd sg13_lv_pmos w=1.2u l=0.5u    $ 4 trim cascodes
xfinen yf vbn vss vss sg13_lv_nmos w=1u l=16u ng=4    $ 4 units
xfinencascode nf vbias yf vss sg13_lv_nmos w=0.6u l=0.5u    $ 1/8 of the coarse cascode
xfineup upf pf vc vbias vdd vss steer_source
xfinedown dnf nf vc vbias vdd vss steer_sink

* trim leg, IP/4
xtrimp st vbp vdd vdd sg13_lv_pmos w=1u l=4u    $ one unit
xtrimpcascode pt vbias st vdd sg13_lv_pmos w=0.3u l=0.5u    $ narrow for a small drain, low density for a low VSG
xtrimn yt vbn vss vss sg13_lv_nmos w=0.25u l=16u    $ one unit
xtrimncascode nt vbias yt vss sg13_lv_nmos w=0.15u l=0.3u    $ minimum width for a small drain, short for little gate charge
xtrimup upt pt vc vbias vdd vss steer_source
xtrimdown dnt nt vc vbias vdd vss steer_sink

* preset
xpresetp preset_bar preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ inverter, 2:1 for equal edges
xpresetn preset_bar preset vss vss sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xpresetswitchn vc preset vbias vss sg13_lv_nmos w=1u l=0.13u    $ transmission gate, as neither device alone passes 0.45 V at slow_cold
xpresetswitchp vc preset_bar vbias vdd sg13_lv_pmos w=0.3u l=0.13u    $ narrow for leakage, it only helps the NMOS near 0.45 V

* hold capacitor
xhold vc vss cap_cmim w=25.82u l=25.82u    $ 1 pF

.ends pump
