# picoskew random jitter of the 90° edge

## 1 Design and estimate

The 90° rising edge crosses rx, drv0, segment 1 at its frozen code, the first tap on n1 and the
clk90 taper into the sampler load. The random jitter it gains there is an estimate, made from
simulated sensitivities and device noise. The transistors carry no noise in an ngspice transient,
so no run measures random jitter, and the deterministic jitter of a noiseless run is never quoted as
random jitter.

The noise bench (`benches/noise.py`) makes the estimate at one corner and 600 MHz, on the schematic,
in four steps:

1. A line block run of rx, drv0 and one segment over C = 0 and 1 at F = 0 and 63, one period a
   code, from which the model's lock rule gives the corner's lock code for 600 MHz. Where the rule
   reads a row above C = 1 (ff, whose lock lies at C = 2), a second run adds C = 2 and 3. The rule
   reads rising delays only. Each code's rising edge comes half a period after its word loads, and
   the falling edge, which meets the word as it loads, is not used.
2. A timing run of the 90° path at that code from a cold start. Its fifth period gives every node's
   crossing, its 10–90 % slew and the voltages of the whole path at each crossing. The run stops
   100 ps into the sixth period and writes every node's voltage there.
3. One transient with two charge kicks at every node of the path, each in a period of its own. It
   starts from the timing run's last state (an `.ic` on every node that no source drives), so its
   first period is the cold start's sixth.
4. One `.noise` deck, run once for each node with the path held at that node's crossing, at 1 MHz
   and 1 GHz.

The bench prints `rj_rms_ps` and the phase noise at 1, 10 and 100 MHz, and writes the estimate node
by node and source by source into `noise_sources.txt` in its run folder. `doc/plot_noise.py` draws
the phase noise by source from a named run folder.

## 2 Method

Each node X of the path is given a sensitivity h(τ), the move of the 90° edge for a charge injected
at X at time τ. A short kick (1 fC in a 4 ps triangle, a quarter of X's slew before its crossing)
gives the peak value h_X. A long kick (2 fC spread evenly from two slews and 40 ps before the
crossing to one slew after it) gives Γ_X, the integral of h over that window. Every kick has its
own period with reference periods around it, and its move is read against a cubic through the
references. rx's nodes are kicked last, each kick alone between two references, and read against
the period just before it (section 4). The first reference is the cold start's twelfth period, by
when rx's coupling capacitor has settled to within about 1 ps of the edge, and the cubic follows the
rest.

The noise of X is the current noise into a source that holds X at its voltage at X's own crossing,
with every other node of the path held at its voltage of the same instant. The density is taken as
S(f) = S_w + K/f through its values at 1 MHz and 1 GHz.

The two are combined as follows, with the nodes taken as uncorrelated and added in power.

| quantity | expression |
|---|---|
| white jitter a cycle | σ_w² = ½ · S_w · \|h_X · Γ_X\| |
| time-error density (one-sided) | S_x(f) = 2 σ_w² / f_clk + Γ_X² · K / f |
| random jitter over f_1 … f_2 | σ² = 2 σ_w² (f_2 − f_1) / f_clk + Γ_X² · K · ln(f_2 / f_1) |
| phase noise | L(f) = ½ (2π f_clk)² S_x(f) |

The white term takes the integral of h² as \|h_X · Γ_X\|, which is exact for a sensitivity that is
flat over its window and high when it peaks. Holding X at its crossing gives its driver the most
noise it has along the edge. Both choices make the estimate high. The band is 1 MHz to f_clk/2.

## 3 Results

The table below gives the estimate at each corner (noise bench, 600 MHz, schematic, runs on
6f6eb9f). The kick floor is the rms spread of the reference periods about their cubic, which bounds
the smallest move the kicks resolve.

| corner | lock code | rj_rms_ps | L(1 MHz) | L(10 MHz) | L(100 MHz) | kick floor | rx_left_ps_per_fc | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | C 0, F 51 | 0.409 | −133.1 dBc/Hz | −141.1 dBc/Hz | −144.5 dBc/Hz | 0.07 ps | 0.45 | 3.54 |
| ss | C 0, F 22 | 0.675 | −129.7 dBc/Hz | −137.3 dBc/Hz | −140.0 dBc/Hz | 0.21 ps | 0.50 | 3.75 |
| ff | C 2, F 51 | 0.285 | −135.8 dBc/Hz | −144.1 dBc/Hz | −147.7 dBc/Hz | 0.04 ps | 0.28 | 5.58 |

Most of the bench's time goes into the charge-kick transient. The table below gives each run's cost
at tt (core seconds of each one-thread ngspice run and the time points it accepted), for the bench
as it was on 6efc183, which started the kick transient cold and ran the line block run over
C = 0 to 3, and for 6f6eb9f. The two runs were made back to back on a lightly loaded machine.

| run | 6efc183 | 6f6eb9f |
|---|---|---|
| line block run | 43 s, 2684 points (12.5 periods of 4 ns) | 27 s, 1519 points (7.5 periods) |
| timing run | 22 s, 935 points (6.6 periods of 1.67 ns) | 22 s, 806 points (5.7 periods) |
| charge kicks | 167 s, 9097 points (59.6 periods) | 150 s, 7992 points (51.8 periods) |
| `.noise` | 22 s, 14 nodes at 5 frequencies | 13 s, 14 nodes at 2 frequencies |
| bench | 4.23 core-min | 3.54 core-min |

At ff the lock code needs the second line block run, and the path has 18 nodes, so the bench took
5.58 core-minutes (line block runs 57 s, timing 29 s, kicks 230 s, `.noise` 19 s). The kick
transient keeps its 45 periods of kicks and references: 18 kicks in groups of three, and rx's ten
kicks, each alone between two references. Larger groups or an earlier first reference let the cubic
miss rx's settling, and two periods fewer of warm-up doubled the kick floor (0.17 ps at tt). About
520 of the circuit's 800 transistors are the segment's register, which holds still, and the coarse
cell that stands for the next segment's input, and ngspice spends most of each run loading the
devices. The three runs therefore take about 13 core-minutes, above the 10 that the CI table gives.

The figures move between the two versions by about the kicks' own resolution. At tt rj_rms_ps went
from 0.4037 to 0.4091 ps (+1.3 %) and L(1 MHz) from −133.34 to −133.07 dBc/Hz. The kick transient
of 6efc183, run again with every source shifted 0.5 ps later, which changes nothing but where
ngspice places its time steps, gave 0.4007 ps, and n1's integral moved by 12 % in it as it did
between the versions. Moves of 0.086 ps rms on every kick (the floor) spread rj_rms_ps by 1.4 % and
L(1, 10, 100 MHz) by 0.31, 0.22 and 0.11 dB (1σ, computed from the tt run's sensitivities and
noise). At ss rj_rms_ps went from 0.677 to 0.675 ps and at ff from 0.284 to 0.285 ps.

The rj row (at most 1 ps, a stretch row) is met at every corner run. Apart from clk90 and rx's
input node, every kick moved the edge by 0.4 to 15 ps, so the floor can move one node's figure by up
to about 40 % (n0's long kick at ss, 0.52 ps) and the leading nodes' figures (0.9 to 15 ps) by a few
percent. The kicks at clk90 (0.3 to 0.9 ps) and at rx's input node (0.1 to 0.7 ps) are known only
to about the floor.

The estimate by source at tt is given below (noise bench, tt, 600 MHz, schematic).

| source | nodes | rj (fs) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | L(100 MHz) (dBc/Hz) |
|---|---|---|---|---|---|
| rx | a, b, c, d, out | 239 | −139.1 | −146.5 | −149.0 |
| drv0 | n0 | 71 | −147.6 | −155.9 | −159.8 |
| seg1 (coarse) | e1, a, b | 181 | −137.7 | −146.8 | −152.0 |
| seg1 (drv) | n1 | 97 | −145.8 | −153.8 | −157.0 |
| tap | t1a | 170 | −145.3 | −150.6 | −151.8 |
| taper | x1, x2, clk90 | 185 | −138.9 | −147.4 | −151.6 |

At ss the same sources give 419, 82, 225, 173, 307 and 314 fs, and at ff 141, 61, 174, 69, 95
and 116 fs (noise bench, 600 MHz, schematic). At ff the lock lies at C = 2, so the edge crosses
seven nodes of segment 1 (e3, a3, c3, a2, c2, a and b) and segment 1 leads. rx, the tap and the
taper's first stage lead at tt and ss: their small devices drive their nodes slowly, so each is
sensitive (6 to 15 ps/fC at the tap) and their white noise dominates the band. The flicker term
equals the white one at 15, 11 and 17 MHz at tt, ss and ff, and of the rj figure it gives 0.19 of
0.41 ps at tt, 0.28 of 0.68 ps at ss and 0.14 of 0.28 ps at ff (added in power).

![Phase noise of the 90° edge by source, tt](noise_phase.png)

The figure is drawn by `python3 doc/plot_noise.py build/sim/noise_tt` from the folder of the tt run
above (`signoff sim signoff/picoskew.toml noise --corner tt --out build/sim/noise_tt`).

## 4 What the estimate leaves out

- The loop. The code is frozen and the loop open. Segments 2 to 4, the TDC and the logic reach clk90
  only through the code, below the loop's bandwidth, and are not counted. The loop's correction of
  the line's slow noise is not counted either, which makes the line's flicker term high.
- rx's slow part. rx's feedback resistor and keeper carry part of a kick at its nodes onto the input
  node's coupling capacitor, where it stays for many periods. `rx_left_ps_per_fc`, the largest
  move left a period after an rx kick (0.3 to 0.5 ps/fC with the floor in it, against 1.1 to 8 ps/fC
  in the kick's own period), shows its size. Only the part in the kick's own period is counted.
- The 0° path, the pad clock's own jitter and supply noise. rx and drv0 are common to clk0 and
  clk90, so their part of this estimate does not appear in the skew between the two outputs.
- The falling 90° edge, which the bench does not kick.
- Layout. The estimate is on the schematic.
