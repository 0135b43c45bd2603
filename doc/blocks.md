# picoskew blocks: ports, polarities and timing

This is the implementation's own statement of every block's ports and timing, the contract between
the cells.

Conventions
- Leaf cells are xschem schematics `cells/NAME.sch`, netlisted at build time to
  `build/sch/NAME.spice` (`make netlists`). Levels above them are hand-written SPICE in
  `cells/NAME.sp`. Generated netlists are never committed.
- Every cell ends its port list with `vdd vss`. Devices: sg13_lv_nmos / sg13_lv_pmos, l = 0.13 µm
  unless a comment says why; cap_cmim and rppd from the kit. Junction areas: the kit's subcircuits
  compute as/ad/ps/pd from w and ng when they are left at 0, so every schematic device carries them.
  Each cell carries an estimated wire load on its output as a plain capacitor named `Cw_*`, with the
  estimate in its comment (0.2 fF/µm of route).
- Bus bits are plain names (`d0 … d19`), never brackets.

## The code word (20 bits, pre-decoded by the logic [B1])

| bits | meaning |
|---|---|
| w0 w1 w2 | coarse C, binary, w0 the LSB (0 … 7) |
| w3 | fine LSB unit, weight 1 |
| w4 | fine unit, weight 2 |
| w5 … w19 | fine thermometer t0 … t14, weight 4 each; t_i = 1 iff (F >> 2) > i |

F = w3 + 2·w4 + 4·(ones in w5…w19), 0 … 63. Any 20-bit pattern is a legal load: C selects exactly
one coarse stage (total one-level decode [O1]) and every fine bit is one switched unit.

## Leaf cells

| cell | ports | function |
|---|---|---|
| rx | in out vdd vss | AC-coupled self-biased receiver; out in phase with in; parks at one level without a clock |
| drv | in out vdd vss | a segment's output stage on the exit node b: out, inverted from in, drives a node n_k |
| coarse | in a b s0 s1 s2 sb0 sb1 sb2 vdd vss | 8 NAND-tapped stages: entry NAND E_k on the segment's input node, chain NANDs A_k and B_k; each select is a NAND3 of the three literals that are high at its code, straight from the flops' q and qb, and an inverter (no series pmos); a (in phase with in) and b (inverted) are the exit nodes that every path crosses |
| fine | a b ckt eni eno d0…d19 q0…q19 qb0 qb1 qb2 vdd vss | the register: 20 custom static flops (no reset) loading d on ck rising when en = 1 and holding when en = 0, bits 0…2 in cflop with q and qb, the rest in rflop; ck from ckt through two inverters; en is eni taken on ck by a further rflop, eno is en through a latch that holds while ck is high. The 63-step switched load: cap_cmim units switched to vss by q3…q19 directly, half of every bit on a and half on b |
| rflop | d en enb ck ckb q vdd vss | static master-slave flop, TG load mux (d when en = 1, q when en = 0), weak keepers |
| cflop | d en enb ck ckb q qb vdd vss | rflop with a second slave written from a copy of the master output, so q and qb have the same clock-to-q |
| tap | in out vdd vss | one inverter: the input of every output branch |
| taper | in out vdd vss | three tapered inverters into the sampler load (2 × sg13g2_dfrbp_1 clock pins + 150 fF of cap_cmim) |
| saff | d db ck q qb vdd vss | StrongARM latch and a driven output latch (q, qb pulled from the latch nodes, held by a keeper); evaluates on ck rising; q = 1 when v(d) > v(db) at that edge |
| tdcreg | ck en d0…d7 q0…q7 vdd vss | the TDC's output register: 8 static flops (no reset) loading d on ck rising when en = 1, holding when en = 0; one shared clock buffer pair and enable inverter; the master gates shut one stage after ck |
| div8 | ck out s0 s1 s2 vdd vss | count c = s2s1s0 rises by one on each ck rising edge; out (= ck_upd) rises when c goes 3 → 4; last stage static |

## Levels above (hand-written SPICE)

| cell | ports | function |
|---|---|---|
| segment | in out ckt d0…d19 eni eno vdd vss | coarse (exit nodes a and b loaded by fine) → drv: four inverting stages at C = 0 (E1, A1, B1, drv), non-inverting in → out; the register (in fine) loads the word bus d0…d19 on ckt rising, which in dll_core is the first tap on the segment's input node, so it loads as in falls; eni and eno as in fine |
| tdc | in ref en q0…q7 ckr vdd vss | in: the line's output through a tap (inverted n4); ref: n0 through a tap (inverted n0); ckr: the buffered sampling clock, rising when n0 rises; q: thermometer, ones − 4 = e, positive when n4 rises after n0 (line late); the output register loads on the ckr rising edge when en = 1 |
| dll_core | ck_in clk0 clk90 ck_upd tdc0…tdc7 w0…w19 vdd vdd_line vss | the whole analog core |

## Retiming and read-out timing [O4], counted in ckr edges from ck_upd's rising edge at 0

The logic's word reaches the four registers on one bus (w0…w19). Each register loads it on its
segment's falling input edge while its enable is high. The entry NANDs sit on the input node, so
while the input is low every entry output is high for any select, and no coarse node depends on the
code until the input rises again. A load on the input's falling edge therefore has the whole low
half period (T/2) for its path to the selects: register clock (first tap on the input node and the
two-inverter buffer in fine), clock-to-q, and the decode (NAND3 and inverter). The fine switches
may move while the falling edge crosses a and b, which gives that edge a delay between the two
codes'. The retime bench judges the select window at each corner's lock and longest tracking
codes at 400 and 600 MHz.

The path's terms are given below, each the worst over the bench's loads (retime bench, schematic,
600 and 400 MHz, at vdd/2 from the input's falling edge).

| term | tt | ss | ff |
|---|---|---|---|
| register clock: input falling to ck rising (ps) | 283.8 | 397.7 | 201.2 |
| clock-to-q, the last q or qb (ps) | 186.4 | 253.7 | 136.1 |
| select: the last coarse q or qb to the last select (ps) | 136.8 | 167.0 | 98.4 |
| whole path to the last select (ps) | 580.1 | 784.5 | 416.2 |
| margin at the next input rise, settled within 10 % of vdd (ps) | 232.9 | 23.3 | 399.9 |

div8 counts c on each ckr edge, and ckr rises with n0. ck_upd rises at edge 0 (c: 3 → 4), and the
logic moves the word on that edge. The load and read-out edges that follow are listed below.

| event | edge |
|---|---|
| (c = 3) taken by the enable flop in dll_core (clocked on n1's second tap) | n1 falling after edge −1 |
| seg1's enable flop takes it; en1 high | n0 falling after edge 0 to n0 falling after edge 1 |
| reg1 loads the bus | n0 falling after edge 1 |
| segment k's latch passes en(k) to segment k+1 | n_(k−1) rising after edge k |
| reg(k) loads the bus, k = 2…4 | n_(k−1) falling after edge k |
| first rising edge that meets the new word in every segment | n0 edge 5 |
| TDC samples an edge that met the new word in every segment | ckr edge 6 (the edge that entered at edge 5) |
| TDC output register loads (en_tdc = (c = 2)) | ckr edge 7 |
| logic reads tdc | ck_upd rising, edge 8 |

c is taken on n1's falling edge because it has settled there at every corner. seg1's enable flop
takes that pulse on n0's next falling edge, so en1 rises a whole period ahead of reg1's load edge
and falls just after it. Its setup is T − D less the dll_core flop's clock-to-q, and its hold is D
plus that clock-to-q less seg1's clock buffer. Each enable flop holds its output for one period
after its own load edge, and the latch behind it passes that output on half a period later (while
the input node is high), so segment k+1, which takes it on its own falling input edge D later, sees
the old level at the edge D after reg(k) loaded and the new one a period later, for any D below
T/2. The word walks down the line one segment a period through three latches and four enable
flops, and no register copies another.

The bus must hold its value from reg1's load edge until reg4's. The logic changes the word at
ck_upd edges only, once in eight ckr edges: reg1 loads 1.5 T after edge 0 and reg4 at n3 falling
after edge 4 (at most 4.5 T + 3D after edge 0, under 6 T for D below T/2), so the word is still at
least 2 T from its next change at edge 8. reg1's setup leaves the logic 1.5 T after ckr's edge 0,
less div8's delay to ck_upd and the flop's setup, for its word output. The reading that the logic
takes at an update belongs to the word it set at the update before: one update of loop delay in the
line, and never a reading of an older word.
