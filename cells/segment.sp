* ------------------------------------------------------------------------------------------------
* segment.sp  One delay segment: coarse, fine load and register, output stage
* ------------------------------------------------------------------------------------------------
* The register (in fine, outputs r0..r19) loads the word bus d0..d19 on ckt rising, which in
* dll_core is the first tap on this segment's input node: the load comes as in falls, when no coarse
* node depends on the code, and leaves the whole low half period for the selects to settle. eni is
* taken on the same edge to enable the register a period later; eno passes it on to the next
* segment half a period after that.
.subckt segment in out ckt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ eni eno vdd vss
xc in a b r0 r1 r2 rb0 rb1 rb2 vdd vss coarse
xf a b ckt eni eno d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 rb0 rb1 rb2 vdd vss fine
xd b out vdd vss drv
.ends segment
