* segment: one delay segment of the master line. coarse -> fine -> drv, non-inverting in -> out,
* six inverting stages on the shortest path: coarse input buffer, E1, A1, B1 (coarse out), fine's F1
* (its out is the switched node X), drv (two parallel inverters on X: out to n_k, ck to the register).
* The register (20 flops in fine) is clocked by drv's ck branch, i.e. by this segment's own output
* edge: it loads on out rising, a quarter period before the next (falling) edge enters [O4]. While
* in is high every coarse node and X sit at one level for any code, so a code change then makes no
* glitch. The coarse selects come from the register's q0..q2 and qb0..qb2 through one NOR3 [B1].
* Ports: in out d0..d19 q0..q19 en vdd vss (doc/blocks.md).
.subckt segment in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 en vdd vss
xc in cin q0 q1 q2 qb0 qb1 qb2 vdd vss coarse
xf cin x ck en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb0 qb1 qb2 vdd vss fine
xd x out ck vdd vss drv
.ends segment
