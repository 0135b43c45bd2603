# picoskew random jitter of the 90° edge

## 1 Design and estimate

The 90° rising edge crosses rx, drv0, segment 1 at its frozen code, the first tap on n1 and the
clk90 taper into the sampler load. The random jitter it gains there is an estimate, made from
simulated sensitivities and device noise. The transistors carry no noise in an ngspice transient,
so no run measures random jitter, and the deterministic jitter of a noiseless run is never quoted as
random jitter.

The noise bench (`benches/noise.py`) makes the estimate at one corner and 600 MHz, on the schematic,
in four runs:

1. A line block run of rx, drv0 and one segment over C = 0 … 3 at F = 0 and 63, one period a code,
   from which the model's lock rule gives the corner's lock code for 600 MHz. The rule reads rising
   delays only. Each code's rising edge comes half a period after its word loads, and the falling
   edge, which meets the word as it loads, is not used.
2. A timing run of the 90° path at that code, which gives every node's crossing, its 10–90 % slew
   and the voltages of the whole path at each crossing.
3. One transient with two charge kicks at every node of the path, each in a period of its own.
4. One `.noise` deck, run once for each node with the path held at that node's crossing.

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
the period just before it (section 4).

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

The table below gives the estimate at each corner (noise bench, 600 MHz, schematic, design runs on
2701c15). The kick floor is the rms spread of the reference periods about their cubic, which bounds
the smallest move the kicks resolve.

| corner | lock code | rj_rms_ps | L(1 MHz) | L(10 MHz) | L(100 MHz) | kick floor | rx_left_ps_per_fc | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | C 0, F 51 | 0.404 | −133.3 dBc/Hz | −141.3 dBc/Hz | −144.6 dBc/Hz | 0.09 ps | 0.51 | 12.4 |
| ss | C 0, F 22 | 0.677 | −129.7 dBc/Hz | −137.3 dBc/Hz | −140.0 dBc/Hz | 0.21 ps | 0.50 | 10.4 |
| ff | C 2, F 51 | 0.284 | −135.9 dBc/Hz | −144.1 dBc/Hz | −147.7 dBc/Hz | 0.04 ps | 0.29 | 16.0 |

Most of the bench's time goes into the charge-kick transient. The table below gives each run's time
(noise bench, 600 MHz, schematic, wall seconds of each one-thread ngspice run on a machine carrying
about seven other runs), with the line block run at two periods a code (design runs on 5312824) and
at one (design runs on 2701c15).

| run | simulated | tt, 2 periods | tt, 1 period | ss, 2 periods | ss, 1 period |
|---|---|---|---|---|---|
| line block run | 23.5 or 12.5 periods of 4 ns | 202 s | 123 s | 218 s | 124 s |
| timing run | 6.6 periods of 1.67 ns | 62 s | 66 s | 53 s | 49 s |
| charge kicks | 59.6 periods of 1.67 ns | 443 s | 507 s | 408 s | 387 s |
| `.noise` | 14 nodes | 56 s | 54 s | 66 s | 68 s |
| bench | | 12.72 core-min | 12.42 core-min | 12.35 core-min | 10.42 core-min |

One period a code saves 80 to 95 core-seconds at each corner and leaves the lock code and every
figure of the estimate as they were. At ff, run only with one period a code, the line block run
took 122 s, the timing run 74 s, the kick transient (70.0 periods) 702 s and `.noise` (18 nodes)
68 s, 16.04 core-minutes in all, and rj_rms_ps came out at 0.284 ps against 0.285 ps in CI's run of
7fbc2c9. The same kick deck took 443 and 507 s in two runs at tt, so the machine's load moves a run
by almost as much as the cut. The kick transient's 59 periods at tt (12 of warm-up, 25 for the other
nodes' 18 kicks and their references, 20 for rx's 10 kicks, each alone between two references, and
2 after them) cost 6.5 to 8.5 core-seconds each. In the timing run ngspice spent 54 of its 58 s of
analysis loading the devices (its rusage), and about 520 of the circuit's 800 transistors are the
segment's register, which holds still, and the coarse cell that stands for the next segment's input.
The bench therefore stays above the 10 core-minutes that the CI table gives its three runs.

The rj row (at most 1 ps, a stretch row) is met at every corner run. Apart from clk90 and rx's
input node, every kick moved the edge by 0.4 to 15 ps, so the floor can move one node's figure by up
to about 40 % (n0's long kick at ss, 0.52 ps) and the leading nodes' figures (0.9 to 15 ps) by a few
percent. The kicks at clk90 (0.3 to 0.9 ps) and at rx's input node (0.1 to 0.7 ps) are known only
to about the floor.

The estimate by source at tt is given below (noise bench, tt, 600 MHz, schematic).

| source | nodes | rj (fs) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | L(100 MHz) (dBc/Hz) |
|---|---|---|---|---|---|
| rx | a, b, c, d, out | 234 | −139.6 | −146.8 | −149.2 |
| drv0 | n0 | 71 | −147.6 | −155.9 | −159.8 |
| seg1 (coarse) | e1, a, b | 180 | −138.0 | −146.9 | −152.0 |
| seg1 (drv) | n1 | 91 | −146.6 | −154.5 | −157.5 |
| tap | t1a | 171 | −145.4 | −150.6 | −151.7 |
| taper | x1, x2, clk90 | 184 | −139.0 | −147.5 | −151.6 |

At ss the same sources give 418, 83, 225, 173, 307 and 320 fs, and at ff 141, 61, 173, 69, 95
and 116 fs (noise bench, 600 MHz, schematic). At ff the lock lies at C = 2, so the edge crosses
seven nodes of segment 1 (e3, a3, c3, a2, c2, a and b) and segment 1 leads. rx, the tap and the
taper's first stage lead at tt and ss: their small devices drive their nodes slowly, so each is
sensitive (6 to 15 ps/fC at the tap) and their white noise dominates the band. The flicker term
equals the white one at 14, 11 and 17 MHz at tt, ss and ff, and of the rj figure it gives 0.19 of
0.40 ps at tt, 0.28 of 0.68 ps at ss and 0.14 of 0.28 ps at ff (added in power).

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
