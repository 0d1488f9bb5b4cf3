* pump_sources: the charge pump's mirror devices, three legs each way

.subckt pump_sources vbn vbp sc sf st yc yf yt vdd vss

* coarse leg, 8 IP
xcoarsep sc vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=32    $ 32 units of 1u/4u, long for matching
xcoarsen yc vbn vss vss sg13_lv_nmos w=8u l=16u ng=32    $ 32 units of 0.25u/16u, very long against the halo drain effect

* fine leg, IP
xfinep sf vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4    $ 4 units
xfinen yf vbn vss vss sg13_lv_nmos w=1u l=16u ng=4    $ 4 units

* trim leg, IP/4
xtrimp st vbp vdd vdd sg13_lv_pmos w=1u l=4u    $ one unit
xtrimn yt vbn vss vss sg13_lv_nmos w=0.25u l=16u    $ one unit

.ends pump_sources
