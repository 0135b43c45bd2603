* ------------------------------------------------------------------------------------------------
* segment.sp  One delay segment: coarse, fine load and register, output stage
* ------------------------------------------------------------------------------------------------
* ckt is the second tap on this segment's output node: the register (in fine, outputs r0..r19)
* loads the word bus d0..d19 as the falling output edge leaves, and the tap keeps its clock off the
* line. eni is taken on that edge to enable the register a period later; eno passes it on to the
* next segment half a period after that.
.subckt segment in out ckt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ eni eno vdd vss
xc in a b r0 r1 r2 rb0 rb1 rb2 vdd vss coarse
xf a b ckt eni eno d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 rb0 rb1 rb2 vdd vss fine
xd b out vdd vss drv
.ends segment
