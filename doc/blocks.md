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
| drv | in out ck vdd vss | a segment's output stage: one inverting stage of two inverters in parallel on the fine node X; out drives a node n_k, ck the segment's 20 register clocks, both inverted from in |
| coarse | in out s0 s1 s2 sb0 sb1 sb2 vdd vss | input buffer, 8 NAND-tapped stages (entry NAND E_k on the buffered input, chain NANDs A_k, B_k), one NOR3 a select from s/sb (C and its complement from the register) |
| fine | in out ck en d0…d19 q0…q19 qb0 qb1 qb2 vdd vss | 20 custom static flops (no reset) loading d on ck rising when en = 1 (holding when en = 0), q outputs and qb on bits 0…2; one driver from in into the node X = out, which carries the 63 switched cap_cmim units, switched by q3…q19 directly |
| tap | in out vdd vss | one inverter: the input of every output branch |
| taper | in out vdd vss | three tapered inverters into the sampler load (2 × sg13g2_dfrbp_1 clock pins + 150 fF of cap_cmim) |
| saff | d db ck q qb vdd vss | StrongARM latch and a driven output latch (q, qb pulled from the latch nodes, held by a keeper); evaluates on ck rising; q = 1 when v(d) > v(db) at that edge |
| tdcreg | ck en d0…d7 q0…q7 vdd vss | the TDC's output register: 8 static flops (no reset) loading d on ck rising when en = 1, holding when en = 0; one shared clock buffer pair and enable inverter; the master gates shut one stage after ck |
| div8 | ck out s0 s1 s2 vdd vss | count c = s2s1s0 rises by one on each ck rising edge; out (= ck_upd) rises when c goes 3 → 4; last stage static |

## Levels above (hand-written SPICE)

| cell | ports | function |
|---|---|---|
| segment | in out d0…d19 q0…q19 en vdd vss | coarse → fine (X) → drv: six inverting stages at C = 0, non-inverting in → out; the register (in fine) is clocked by drv's ck branch, i.e. by this segment's own output edge |
| tdc | in ref en q0…q7 ckr vdd vss | in: the line's output through a tap (inverted n4); ref: n0 through a tap (inverted n0); ckr: the buffered sampling clock, rising when n0 rises; q: thermometer, ones − 4 = e, positive when n4 rises after n0 (line late); the output register loads on the ckr rising edge when en = 1 |
| dll_core | ck_in clk0 clk90 ck_upd tdc0…tdc7 w0…w19 vdd vdd_line vss | the whole analog core |

## Retiming and read-out timing [O4], counted in ckr edges from ck_upd's rising edge at 0

div8 counts c on each ckr edge; ck_upd rises at edge 0 (c: 3 → 4). The logic moves the word on that
edge.
- reg1 (segment 1) loads at the n1 edge that follows ckr edge 4. Its enable is (c = 6), decoded from
  div8's state, taken by a kit flop clocked on n1's second tap (n1 falling, where c has settled at
  every corner) and again by a flop clocked on that tap inverted (n1 rising). en1 is then high from
  just after n1's rise following edge 3 to just after n1's rise following edge 4, a whole period
  ahead of the capture edge. reg2…reg4 copy the register before them on every edge of their own
  segment (en tied high), so the word travels with the edge.
- The rising edge that enters the line at n0 edge 5 is the first to see the new word in every
  segment; it leaves n4 about one period later and the TDC samples it at ckr edge 6.
- The TDC's output register loads at ckr edge 7 (en_tdc = (c = 2)), and the logic reads it at
  ck_upd's next rising edge (edge 8). So the reading that the logic takes at an update belongs to the
  word it set at the update before: one update of loop delay, and never a reading of an older word.
