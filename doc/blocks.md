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
| drv | in out ck vdd vss | a segment's output stage on the exit node b: out (inverted from in) drives a node n_k; ck, two inverters from in and so in phase with it, clocks the segment's 20 flops and rises on the segment's falling output edge |
| coarse | in a b s0 s1 s2 sb0 sb1 sb2 vdd vss | 8 NAND-tapped stages: entry NAND E_k on the segment's input node, chain NANDs A_k and B_k, one NOR3 a select from s/sb (C and its complement from the register); a (in phase with in) and b (inverted) are the exit nodes that every path crosses; a dummy inverter input on a matches drv's ck input on b |
| fine | a b ck en d0…d19 q0…q19 qb0 qb1 qb2 vdd vss | 20 custom static flops (no reset) loading d on ck rising when en = 1 (holding when en = 0), q outputs and qb on bits 0…2; the 63-step switched load, cap_cmim units switched to vss by q3…q19 directly, half of every bit on a and half on b |
| copy | ck d0…d19 q0…q19 vdd vss | 20 lock-up latches (switch, inverter, weak keeper, output inverter) and one clock inverter: q follows d while ck is low and holds while ck is high |
| tap | in out vdd vss | one inverter: the input of every output branch |
| taper | in out vdd vss | three tapered inverters into the sampler load (2 × sg13g2_dfrbp_1 clock pins + 150 fF of cap_cmim) |
| saff | d db ck q qb vdd vss | StrongARM latch and a driven output latch (q, qb pulled from the latch nodes, held by a keeper); evaluates on ck rising; q = 1 when v(d) > v(db) at that edge |
| tdcreg | ck en d0…d7 q0…q7 vdd vss | the TDC's output register: 8 static flops (no reset) loading d on ck rising when en = 1, holding when en = 0; one shared clock buffer pair and enable inverter; the master gates shut one stage after ck |
| div8 | ck out s0 s1 s2 vdd vss | count c = s2s1s0 rises by one on each ck rising edge; out (= ck_upd) rises when c goes 3 → 4; last stage static |

## Levels above (hand-written SPICE)

| cell | ports | function |
|---|---|---|
| segment | in out d0…d19 q0…q19 en vdd vss | coarse (exit nodes a and b loaded by fine) → drv: four inverting stages at C = 0 (E1, A1, B1, drv), non-inverting in → out; the register (in fine) is clocked by drv's ck branch, on this segment's own falling output edge; q0…q19 are its word through the copy latches, for the next segment |
| tdc | in ref en q0…q7 ckr vdd vss | in: the line's output through a tap (inverted n4); ref: n0 through a tap (inverted n0); ckr: the buffered sampling clock, rising when n0 rises; q: thermometer, ones − 4 = e, positive when n4 rises after n0 (line late); the output register loads on the ckr rising edge when en = 1 |
| dll_core | ck_in clk0 clk90 ck_upd tdc0…tdc7 w0…w19 vdd vdd_line vss | the whole analog core |

## Retiming and read-out timing [O4], counted in ckr edges from ck_upd's rising edge at 0

Every segment's register loads on that segment's falling output edge, where drv's ck branch rises.
The entry NANDs sit on the segment's input node, so the coarse nodes are free of the code only while
that input is low. The new word must therefore reach the selects and the switch gates (flop
clock-to-q, then the NOR3 decode or the switch gate itself) before the input rises again. The window
is T/2 − D after the load edge, which is T/4 in lock, and the retime bench judges it at each
corner's lock and longest tracking codes.

div8 counts c on each ckr edge, and ckr rises with n0. ck_upd rises at edge 0 (c: 3 → 4), and the
logic moves the word on that edge. The load and read-out edges that follow are listed below.

| event | edge |
|---|---|
| (c = 3) taken by the first enable flop (clocked on n1's second tap) | n1 falling after edge −1 |
| en1 high, from the second enable flop (clocked on the same tap) | n1 falling after edge 0 to n1 falling after edge 1 |
| reg1 loads the logic's word | n1 falling after edge 1 |
| segment k−1's copy latches pass reg(k−1)'s word | n_(k−1) rising to n_(k−1) falling, every cycle |
| reg(k) copies that latch, k = 2…4, en tied high: reg2, reg3, reg4 take the word | n_k falling after edges 2, 3, 4 |
| first rising edge that meets the new word in every segment | n0 edge 5 |
| TDC samples an edge that met the new word in every segment | ckr edge 6 (the edge that entered at edge 5) |
| TDC output register loads (en_tdc = (c = 2)) | ckr edge 7 |
| logic reads tdc | ck_upd rising, edge 8 |

c is taken on n1's falling edge because it has settled there at every corner. Both enable flops are
clocked on n1 falling, so en1 rises a whole period ahead of reg1's load edge and falls just after it:
the enable path has a period for its setup, and its hold rests on the enable flop's clock-to-q
against drv's ck branch. Retimed on n1 rising, half a period ahead, en1 led the load edge by 231 ps
at ss, 600 MHz, and reg1 missed every load. reg(k) loads D after reg(k−1) on the falling edge that
travels down the line. Taken straight from reg(k−1), that copy raced reg(k−1)'s clock-to-q plus the
flop's setup whenever D came near it (to 455 ps at ss, doc/failures.md 38). Each segment therefore
passes its word on through lock-up latches (cells/copy.sch) that hold while its ck is high, from
its falling output edge to its rising one: reg(k) sees reg(k−1)'s old word at the edge D later and
the new one a period later, for any D below T/2 less the latch's delay. The word walks down the
line one segment a period, so reg1 loads three edges earlier than the last copy, and the enable
decodes (c = 3). The reading that the logic takes at an update belongs to the word it set at the
update before, and never to an older word; the logic registers it and applies it at the next update
(two updates of loop delay).
