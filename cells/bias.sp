* snipslope shared bias

.subckt bias vbn vbp vdd vss

* reference
xr1 vdd r1 vss rppd w=0.5u l=31u    $ four equal segments, about 65 kOhm in all for 72 nA pump units
xr2 r1 r2 vss rppd w=0.5u l=31u    $ as xr1
xr3 r2 r3 vss rppd w=0.5u l=31u    $ as xr1
xr4 r3 nref vss rppd w=0.5u l=31u    $ as xr1
xmref nref nref vss vss sg13_lv_nmos w=4u l=1u ng=8    $ 8 fingers of 0.5u/1u, about 13 uA at typical
xmdivide vbp nref vss vss sg13_lv_nmos w=0.5u l=2u    $ about 1/16, its longer L narrows the corner spread of IP to 0.77x to 1.25x

* PMOS line
xmvbp vbp vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=64    $ 64 pump units, the pump's current density

* NMOS line
xmcopy vbn vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=32    $ 32 pump units
xmvbn vbn vbn vss vss sg13_lv_nmos w=8u l=16u ng=32    $ 32 pump units

* decoupling
xcvbn vbn vss cap_cmim w=20u l=20u    $ 0.6 pF, holds the line against coupling from the columns
xcvbp vbp vdd cap_cmim w=20u l=20u    $ to VDD, so the PMOS gates follow supply noise

.ends bias
