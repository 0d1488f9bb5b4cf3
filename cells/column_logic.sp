* column_logic: clock gate, decision clear, pump gating, crossing flag and latch enable

.subckt column_logic clk sample cmp_en pump_coarse pump_fine pump_trim conv dec
+ clkc clr upc dnc upf dnf upt dnt crossed latch_en vdd vss

* Comparator clock gate
* cmp_en only moves while clk is low, so the AND cannot glitch.
xm_clkc_nand_n1 clkc_b clk clkc_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit pull-down
xm_clkc_nand_n2 clkc_stack cmp_en vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit pull-down
xm_clkc_nand_p1 clkc_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_clkc_nand_p2 clkc_b cmp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_clkc_n clkc clkc_b vss vss sg13_lv_nmos w=1u l=0.13u $ comparator clock edge inside the delay budget
xm_clkc_p clkc clkc_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

* Decision clear
xm_clr_b_n sample_b sample vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit inverter
xm_clr_b_p sample_b sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit inverter
xm_clr_n clr sample_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the decision latch clear, a few fF
xm_clr_p clr sample_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for equal edges

* Decision inverse
xm_dec_b_n dec_b dec vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit inverter, light load on dec
xm_dec_b_p dec_b dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit inverter, light load on dec

* Coarse pump up and down
xm_upc_nand_n1 upc_b pump_coarse upc_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upc_nand_n2 upc_stack dec_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upc_nand_p1 upc_b pump_coarse vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upc_nand_p2 upc_b dec_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upc_n upc upc_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_upc_p upc upc_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xm_dnc_nand_n1 dnc_b pump_coarse dnc_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnc_nand_n2 dnc_stack dec vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnc_nand_p1 dnc_b pump_coarse vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnc_nand_p2 dnc_b dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnc_n dnc dnc_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_dnc_p dnc dnc_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges

* Fine pump up and down
xm_upf_nand_n1 upf_b pump_fine upf_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upf_nand_n2 upf_stack dec_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upf_nand_p1 upf_b pump_fine vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upf_nand_p2 upf_b dec_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upf_n upf upf_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_upf_p upf upf_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xm_dnf_nand_n1 dnf_b pump_fine dnf_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnf_nand_n2 dnf_stack dec vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnf_nand_p1 dnf_b pump_fine vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnf_nand_p2 dnf_b dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnf_n dnf dnf_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_dnf_p dnf dnf_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges

* Trim pump up and down
xm_upt_nand_n1 upt_b pump_trim upt_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upt_nand_n2 upt_stack dec_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_upt_nand_p1 upt_b pump_trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upt_nand_p2 upt_b dec_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_upt_n upt upt_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_upt_p upt upt_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges
xm_dnt_nand_n1 dnt_b pump_trim dnt_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnt_nand_n2 dnt_stack dec vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_dnt_nand_p1 dnt_b pump_trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnt_nand_p2 dnt_b dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_dnt_n dnt dnt_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ pump switch gate, a few fF
xm_dnt_p dnt dnt_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the NMOS for equal edges

* Arm latch, transparent while clk is high
* conv rises just after a falling edge, so arm follows at the next rising
* edge and a stale decision cannot set crossed before the latches load 0.
xm_clk_b_n clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit inverter, two latch gates of load
xm_clk_b_p clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit inverter, two latch gates of load
xm_arm_in_p1 arm_in_pstack conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up, conv is slow
xm_arm_in_p2 arm_x clk_b arm_in_pstack vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up, conv is slow
xm_arm_in_n2 arm_x clk arm_in_nstack vss sg13_lv_nmos w=0.3u l=0.13u $ unit pull-down, conv is slow
xm_arm_in_n1 arm_in_nstack conv vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit pull-down, conv is slow
xm_arm_n arm arm_x vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit inverter, two gates of load
xm_arm_p arm arm_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit inverter, two gates of load
xm_arm_keep_p1 arm_keep_pstack arm vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xm_arm_keep_p2 arm_x clk arm_keep_pstack vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum width
xm_arm_keep_n2 arm_x clk_b arm_keep_nstack vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width
xm_arm_keep_n1 arm_keep_nstack arm vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum width

* Crossing set, only while conv is high so that the clear dominates
xm_set_n1 set_b dec set_stack1 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series, three times the unit
xm_set_n2 set_stack1 arm set_stack2 vss sg13_lv_nmos w=0.9u l=0.13u $ three in series, three times the unit
xm_set_n3 set_stack2 conv vss vss sg13_lv_nmos w=0.9u l=0.13u $ three in series, three times the unit
xm_set_p1 set_b dec vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_set_p2 set_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_set_p3 set_b conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up

* Crossing latch, cleared while conv is low
xm_cross_n1 cross_q set_b cross_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_cross_n2 cross_stack cross_qb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_cross_p1 cross_q set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_cross_p2 cross_q cross_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_cross_b_n1 cross_qb conv cross_b_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_cross_b_n2 cross_b_stack cross_q vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_cross_b_p1 cross_qb conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_cross_b_p2 cross_qb cross_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_crossed_n crossed cross_qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ unit inverter, bench probe load
xm_crossed_p crossed cross_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit inverter, bench probe load

* Count latch enable
xm_le_nand_n1 latch_en_b conv le_stack vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_le_nand_n2 le_stack cross_qb vss vss sg13_lv_nmos w=0.6u l=0.13u $ series pair, twice the unit
xm_le_nand_p1 latch_en_b conv vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_le_nand_p2 latch_en_b cross_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ unit pull-up
xm_le_n latch_en latch_en_b vss vss sg13_lv_nmos w=1u l=0.13u $ eight count latches and wire, about 25 fF
xm_le_p latch_en latch_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges

.ends column_logic
