* ------------------------------------------------------------------------------------------------
* segment.sp  One delay segment: coarse, fine load, output stage, copy latches
* ------------------------------------------------------------------------------------------------
* The register (fine's 20 flops, outputs r0..r19) is clocked by drv's ck branch, which rises on the
* segment's own falling output edge: every coarse node is free of the code while in is low.
* q0..q19 are r0..r19 through lock-up latches that hold while ck is high. The next segment's
* register loads D later; taken straight from r, its copy raced the flops' clock-to-q whenever D
* came near it (up to 455 ps at ss). Through the latches it copies one period later, for any D
* below T/2.
.subckt segment in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 en vdd vss
xc in a b r0 r1 r2 rb0 rb1 rb2 vdd vss coarse
xf a b ck en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 rb0 rb1 rb2 vdd vss fine
xd b out ck vdd vss drv
xl ck r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd vss copy
.ends segment
