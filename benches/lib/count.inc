* count bus: bench Gray count through kit buffers, and probes on the column's latches
adrive_count [g7 g6 g5 g4 g3 g2 g1 g0] [g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d] drive
xbg7 g7_a g7_d vddd 0 sg13g2_buf_1
xbg6 g6_a g6_d vddd 0 sg13g2_buf_1
xbg5 g5_a g5_d vddd 0 sg13g2_buf_1
xbg4 g4_a g4_d vddd 0 sg13g2_buf_1
xbg3 g3_a g3_d vddd 0 sg13g2_buf_1
xbg2 g2_a g2_d vddd 0 sg13g2_buf_1
xbg1 g1_a g1_d vddd 0 sg13g2_buf_1
xbg0 g0_a g0_d vddd 0 sg13g2_buf_1
aprobe_count [q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a] [q7 q6 q5 q4 q3 q2 q1 q0] probe

* output loads
cq7 q7_a 0 5f
cq6 q6_a 0 5f
cq5 q5_a 0 5f
cq4 q4_a 0 5f
cq3 q3_a 0 5f
cq2 q2_a 0 5f
cq1 q1_a 0 5f
cq0 q0_a 0 5f
