* count_latch: static D latch for one count bit, transparent while en is high

.subckt count_latch d en q vdd vss

* Enable inverse
xm_en_b_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, drives two gates
xm_en_b_p en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ twice the NMOS for equal edges

* Input stage
xm_in_p1 in_pstack d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, follows a count change within a clock
xm_in_p2 x en_b in_pstack vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, follows a count change within a clock
xm_in_n2 x en in_nstack vss sg13_lv_nmos w=0.3u l=0.13u $ series pair, follows a count change within a clock
xm_in_n1 in_nstack d vss vss sg13_lv_nmos w=0.3u l=0.13u $ series pair, follows a count change within a clock

* Output
xm_q_n q x vss vss sg13_lv_nmos w=0.5u l=0.13u $ about 5 fF of readout load
xm_q_p q x vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS for equal edges

* Keeper, on while en is low
xm_keep_p1 keep_pstack q vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xm_keep_p2 x en keep_pstack vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xm_keep_n2 x en_b keep_nstack vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width
xm_keep_n1 keep_nstack q vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width

.ends count_latch
