* ------------------------------------------------------------------------------------------------
* segment.sp  One delay segment: coarse, fine load and output stage
* ------------------------------------------------------------------------------------------------
* The register (fine's 20 flops) is clocked by drv's ck branch, which rises on the segment's own
* falling output edge: every coarse node is free of the code while in is low.
.subckt segment in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 en vdd vss
xc in a b q0 q1 q2 qb0 qb1 qb2 vdd vss coarse
xf a b ck en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb0 qb1 qb2 vdd vss fine
xd b out ck vdd vss drv
.ends segment
