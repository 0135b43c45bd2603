# picoskew: quarter-cycle DLL for a forwarded clock, IHP SG13G2, 1.2 V

## 1 Description

picoskew delays the forwarded clock of a die-to-die link by a quarter cycle, so the receiving die
centre-samples DDR data at 800 to 1,200 Mb/s a lane with a clock of 400 to 600 MHz. A master line of
four identical segments locks to one period of the clock, and the first segment's output (clk90)
then lies T/4 after the 0° output (clk0). The loop is all-digital, as in the all-digital
phase-domain synthesizer (Staszewski et al., ISSCC 2004). A TDC of one NAND stage a step measures
the line's output against the next clock edge as a number, the logic forms the error arithmetically
with a zero bin one TDC step wide, and the error is normalised by a digital estimate of the line's
fine gain. Each segment has its own retiming register, which loads a new code while the segment's
input is low, so no coarse node depends on the code as it changes.

The IP is delivered as the analog core dll_core (xschem leaf cells and SPICE levels above them), the
control logic picoskew_ctrl (synthesisable SystemVerilog with an APB register block), and a sampled
loop model. Every circuit figure in this datasheet is from a schematic simulation with junction
areas and estimated wire loads, except where a run names the fine cell's drawn and extracted layout
(its area, its load balance and the range with the extracted cell in section 8).

The signal path is as follows. ck_in passes the receiver rx and the driver drv0 to node n0. The
segments seg1 to seg4 follow (nodes n1 to n4), and n4 carries a dummy segment input. Every node
carries two taps. clk0 is n0 through a tap and a taper, and clk90 is n1 through an identical tap and
taper. The TDC compares n4 with n0, and the divider div8 makes the update clock ck_upd (the clock
divided by 8) and the load enables. A segment consists of a coarse NAND-tapped line of 8 stages, a
fine cell with 63 switched cap_cmim steps split over the coarse exit nodes, and an output stage.

## 2 Ports

### 2.1 Analog core (dll_core)

The ports of dll_core are listed below.

| port      | direction | function                                                                                 |
|-----------|-----------|------------------------------------------------------------------------------------------|
| ck_in     | in        | forwarded clock, 400 to 600 MHz, 0 V to vdd, from the pad                                |
| clk0      | out       | 0° clock to the samplers                                                                 |
| clk90     | out       | 90° clock to the samplers, clk0 plus one segment                                         |
| ck_upd    | out       | update clock to picoskew_ctrl, the clock divided by 8 (50 to 75 MHz)                     |
| tdc0…tdc7 | out       | TDC thermometer, still for 8 clock cycles (e = ones − 4, positive when the line is late) |
| w0…w19    | in        | code word from picoskew_ctrl, loaded by the four segments one after another              |
| vdd       | supply    | receiver, taps, tapers, TDC, divider and load enables                                    |
| vdd_line  | supply    | drv0, the four segments and their registers                                              |
| vss       | supply    | ground                                                                                   |

The code word is pre-decoded by the logic, so that at most one gate lies between a register and a
select. Any 20-bit pattern is a legal load, because C selects exactly one coarse stage and every
fine bit switches one unit. The bits are given below.

| bits     | meaning                                                             |
|----------|---------------------------------------------------------------------|
| w0 w1 w2 | coarse code C, binary, w0 the LSB (0 … 7)                           |
| w3       | fine unit of weight 1                                               |
| w4       | fine unit of weight 2                                               |
| w5 … w19 | fine thermometer t0 … t14, weight 4 each, t_i = 1 when (F >> 2) > i |

The fine code is F = w3 + 2·w4 + 4·(ones in w5 … w19), 0 … 63. The segment delay is close to D(C, F)
= D(0, 0) + C·Δc + F·Δf (section 9).

### 2.2 Control logic (picoskew_ctrl)

The ports of picoskew_ctrl are listed below.

| port                                                           | direction | width | function                                            |
|----------------------------------------------------------------|-----------|-------|-----------------------------------------------------|
| ck_upd                                                         | in        | 1     | update clock from dll_core                          |
| rst_n                                                          | in        | 1     | asynchronous reset of the ck_upd domain, active low |
| tdc                                                            | in        | 8     | TDC thermometer from dll_core                       |
| word                                                           | out       | 20    | code word w0…w19, changes only on ck_upd            |
| locked                                                         | out       | 1     | sequencer locked and clock good, registered on pclk |
| cal_fail                                                       | out       | 1     | sticky failure flag, registered on pclk             |
| hold                                                           | in        | 1     | hold request, asynchronous, synchronised in         |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in        |       | APB slave                                           |
| prdata[31:0], pready                                           | out       |       | APB slave, no wait states                           |

The word also leaves the IP for per-lane deskew lines
that share the master's code.

## 3 Supplies and operating conditions

The IP is specified over the conditions below.

| quantity                     | value                                      |
|------------------------------|--------------------------------------------|
| clock frequency              | 400 to 600 MHz (period 2.50 to 1.67 ns)    |
| supply (vdd, vdd_line, vddd) | 1.2 V ± 5 %                                |
| junction temperature         | −40 to 125 °C                              |
| update clock ck_upd          | 50 to 75 MHz                               |
| APB clock pclk               | 100 MHz for the default clock-watch window |

Every figure is given at three corners of process, supply and temperature, defined as follows.

| corner | MOS | supply | temperature | resistors, capacitors, HBT |
|--------|-----|--------|-------------|----------------------------|
| tt     | tt  | 1.20 V | 25 °C       | typical                    |
| ss     | ss  | 1.14 V | 125 °C      | worst case (wcs)           |
| ff     | ff  | 1.26 V | −40 °C      | best case (bcs)            |

The supplies are listed below.

| pin      | feeds                                                             |
|----------|-------------------------------------------------------------------|
| vdd      | rx, the taps, the tapers, the TDC, div8 and the load-enable gates |
| vdd_line | drv0, the four segments and their registers                       |
| vddd     | picoskew_ctrl                                                     |
| vss      | common ground                                                     |

vdd_line is separate so that a filtered rail can feed the line if the supply ripple needs it. The
ripple row of section 7 decides that. In every bench named here vdd and vdd_line are tied together,
and the power row counts both.

## 4 Register map

picoskew_ctrl is programmed through an APB slave on pclk, reset by presetn. Every transfer is
answered without wait states and there is no error response. Registers are 32 bits wide and decoded
on paddr[7:2]. A read of an address that holds no register returns 0, and a write to one is ignored.
The nine registers are listed below with their reset values.

| address | name     | reset       | content                                                 |
|---------|----------|-------------|---------------------------------------------------------|
| 0x00    | CTRL     | 0x0000_0000 | restart command, mode                                   |
| 0x04    | STATUS   | 0x0000_0010 | locked, cal_fail, clk_stopped, N̂cs source, step, cause |
| 0x08    | CODE     | 0x0000_0000 | coarse and fine code of the word                        |
| 0x0C    | GAIN     | 0x0001_1040 | K̂f, N̂cs, loop gain g                                    |
| 0x10    | TDC      | 0x0000_0F00 | last reading                                            |
| 0x14    | LOCK_CFG | 0x0000_1010 | lock and loss-of-lock run lengths                       |
| 0x18    | CLKWIN   | 0x0320_01E0 | clock-watch window                                      |
| 0x1C    | COUNTS   | 0x0000_0000 | lock and loss-of-lock counts                            |
| 0x20    | OVERRIDE | 0x0000_0000 | code of override mode                                   |

Bits not listed read 0 and ignore writes. Every field is given below with its access (RW read and
write, RO read-only, W write-only and read as 0, W1C cleared by writing 1, WC cleared by any write).

| register | field         | bits        | access | reset    | meaning                                                                                        |
|----------|---------------|-------------|--------|----------|------------------------------------------------------------------------------------------------|
| CTRL     | restart       | 0           | W      | 0        | 1 restarts the sequencer at step 1 (cause 5)                                                   |
| CTRL     | mode          | 5:4         | RW     | 0        | 0 track, 1 hold, 2 bypass, 3 override (section 5.2)                                            |
| STATUS   | locked        | 0           | RO     | 0        | the locked output                                                                              |
| STATUS   | cal_fail      | 1           | W1C    | 0        | the cal_fail output, cleared by writing 1, which also retries a failed calibration (cause 6)   |
| STATUS   | clk_stopped   | 2           | RO     | 0        | the last clock-watch window saw no ck_upd edge                                                 |
| STATUS   | ncs_derived   | 3           | RO     | 0        | N̂cs taken from K̂f (no pair fitted), cleared when the first upward hand-over measures N̂cs      |
| STATUS   | step          | 6:4         | RO     | 1        | sequencer step 1 … 4, 0 when stopped by a failed calibration                                   |
| STATUS   | cause         | 11:8        | RO     | 0        | cause of the last restart or failure                                                           |
| CODE     | c, f          | 2:0, 13:8   | RO     | 0        | coarse and fine code of the word                                                               |
| GAIN     | kf            | 7:0         | RO     | 0x40     | K̂f in TDC steps a fine code, unsigned Q1.7                                                     |
| GAIN     | ncs           | 14:8        | RO     | 16       | N̂cs in fine codes                                                                              |
| GAIN     | g             | 16          | RW     | 1        | 1 gives g = 1/8, 0 gives g = 1/4, taken when step 3 next ends                                  |
| TDC      | e, q          | 3:0, 15:8   | RO     | 0, 0x0F  | the registered reading and its tdc bits                                                        |
| LOCK_CFG | lock_run      | 4:0         | RW     | 16       | lock after this many updates in a row with \|e\| ≤ 1 (0 means 32)                              |
| LOCK_CFG | loss_run      | 12:8        | RW     | 16       | restart after this many updates in a row with \|e\| = 4 (0 means 32)                           |
| CLKWIN   | lo, hi        | 11:0, 27:16 | RW     | 480, 800 | ck_upd counts accepted in a window of 1,024 pclk cycles                                        |
| COUNTS   | locks, losses | 15:0, 31:16 | WC     | 0        | counts of locks and of losses of lock, saturating                                              |
| OVERRIDE | c             | 3:0         | RW     | 0        | coarse code in override mode, values above 7 giving 7                                          |
| OVERRIDE | f             | 13:8        | RW     | 0        | fine code in override mode                                                                     |

The causes and the latencies across the clock domains are given in the picoskew register map
(sections 3 and 4).

## 5 Operating modes and timing

### 5.1 Track (normal operation)

After rst_n the sequencer brings the line from its shortest delay to one period and then tracks it.
Every restart (loss of lock, the clock watch, CTRL.restart, a retry after cal_fail) enters step 1,
so tracking is reached only through the search from C = 0, and the line cannot lock to two periods
while four segments at C = 0, F = 0 are shorter than a period (range_short met). With the drawn fine
cell at ss, 600 MHz they are not, and the search locks the line to two periods with locked set
(picoskew_ctrl in Icarus around a line and TDC fitted to the drawn cell's runs of 7165f71, the line
taking every word: lock at C 2, F 20, 1.99 T). The steps are listed below, counted in updates
(ck_upd edges, 8 clock cycles each).

| step            | action                                                                                                                            | duration (updates)                              |
|-----------------|-----------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------|
| 1 reset         | C = 0, F = 0, accumulator cleared, K̂f = 0.5, N̂cs = 16                                                                             | 4                                               |
| 2 coarse search | C rises from 0 at F = 0, each code held three updates, up to the first late reading after an early one (C*)                       | 3 a code                                        |
| 3 gain estimate | first crossing F1 at C* − 1, second one a coarse step over (N̂cs = \|F2 − F1\|), probe of 17 codes, K̂f by least squares, then g/K̂f | probe 34, arithmetic 31 (42 with a derived N̂cs) |
| 4 tracking      | acc ← sat(acc − e·g/K̂f) on every nonzero reading, hand-over by N̂cs at F < 8 and F > 55                                            | lock after 16 in a row with \|e\| ≤ 1           |

A reading of zero changes nothing. C and F saturate and never wrap. A failed calibration (crossing
outside the fine range, K̂f outside 0.25 … 0.99, N̂cs outside 8 … 40, or no crossing within 24
readings) stops the sequencer with the word held and sets cal_fail. In step 4, 16 updates in a row
with |e| = 4 are a loss of lock and restart step 1. The lock time from reset and the tracking
bandwidth are rows of section 7, and section 10 shows a start from reset.

The word is set at a ck_upd edge and reaches the four segments over the following clock edges. Each
register loads the bus on its segment's falling input edge while its enable is high, and the enable
walks down the line one segment a period, so the first rising edge that meets the new word in every
segment is the fifth after the ck_upd edge. The TDC compares that edge with the sixth reference
edge, its output register loads at the seventh, and the logic registers the reading at the next
ck_upd edge (the eighth) and applies it at the one after. The loop therefore has two updates of
delay. With g = 1/8 (the default) the model's bandwidth is about 1.9 MHz. g = 1/4 gives about 5.5
MHz, above the bandwidth row's 5 MHz, so the rows of section 7 hold for the default gain only.

The clock watch counts ck_upd in pclk windows of 1,024 cycles. At pclk = 100 MHz a 400 to 600 MHz
clock gives 512 to 768 counts, and CLKWIN accepts 480 to 800 by default. A count outside the window
sets cal_fail and restarts the sequencer. A window with no edge sets cal_fail and
STATUS.clk_stopped, and the restart follows when edges return. A count more than 15 % away from the
one stored at lock restarts the sequencer without cal_fail, so a line held at codes of another
frequency is never tracked from them. locked is the sequencer's lock while the clock is good. It
drops about 70 pclk cycles after the last ck_upd edge of a stopped clock.

### 5.2 Hold, bypass and override

The mode is selected by CTRL.mode and changes by a handshake between the pclk and ck_upd domains,
so a mode change never passes through another mode for one update. The hold pin holds in track and
hold mode alike. The modes are listed below.

| CTRL.mode | mode     | selected by               | behaviour                                                                         |
|-----------|----------|---------------------------|-----------------------------------------------------------------------------------|
| 0         | track    | CTRL.mode                 | section 5.1                                                                       |
| 1         | hold     | CTRL.mode or the hold pin | codes frozen and the TDC ignored, which is read again 4 updates after the release |
| 2         | bypass   | CTRL.mode                 | C = 0, F = 0 (shortest delay), loop stopped, locked = 0                           |
| 3         | override | CTRL.mode                 | the word is taken from the OVERRIDE register, with C clamped to 7, locked = 0     |

Leaving override or bypass restarts at step 1 (the sequencer waits at its entry with cause 7),
because tracking from a code that the search did not find could lock the line to two periods. In
hold a window without a ck_upd count only sets STATUS.clk_stopped and never sets cal_fail or orders
a restart. When edges return, one count inside CLKWIN is needed before the release is honoured, and
tracking then resumes from the held codes. The 15 % rule of section 5.1 applies in hold too, so a
clock that returns at another frequency relocks through step 1. The priority is rst_n, then a
restart, then bypass or override, then hold. Hold must be asserted at least 3 update cycles before
the clock stops.

The logic bench's mode cases gave the results below, in a design run at tt on the present logic
(129 of 129 cases passed). The same cases run at every corner against that corner's model, and all
of them passed at tt, ss and ff in CI's run of 9775a8b, whose logic_bench row was met. T is the
clock period at the relock.

| case                                                                                       | result                                                                                          |
|--------------------------------------------------------------------------------------------|-------------------------------------------------------------------------------------------------|
| hold at 400 MHz, clock moved to 600 MHz in hold, release                                   | step 1 (cause 4) 436 updates after the change, lock at 1.000 T                                  |
| locked at 400 MHz (C 4, F 24), override at C + 4 (clamped to 7), then track                | step 1, lock 115 updates later at 0.999 T                                                       |
| locked at 400 MHz, bypass, then track                                                      | step 1, lock 115 updates later at 0.999 T                                                       |
| hold pin raised 3 updates before the clock is parked for 50 µs, back at 500 MHz            | word kept bit for bit, cal_fail 0, release honoured 646 updates after the return, \|e\| ≤ 1 from the first update after it |
| the same, back at 600 MHz                                                                  | step 1 (cause 4), lock 115 updates later at 1.000 T                                             |
| the same, back at 700 MHz                                                                  | cal_fail 1 (cause 2), locked 0                                                                  |
| hold pin raised 3 updates before the clock stops for 2 µs inside a window                  | word kept, no cal_fail or restart, release honoured 647 updates after the return                |

## 6 Integration

Each bench feeds clocks through a real source impedance with real edges and loads each block with
its next stage. The figures of section 7 assume the loads and sources below.

| item                 | what the benches use                                                                                    |
|----------------------|---------------------------------------------------------------------------------------------------------|
| clock source         | pulse from 0 V to vdd with 80 ps edges through 50 Ω into 250 fF of pad and ESD capacitance at ck_in     |
| clk0 and clk90 loads | each two sg13g2_dfrbp_1 clock pins and 150 fF of cap_cmim, for 16 sampler clock pins and 500 µm of wire |
| sampler supply       | the samplers' flops on a supply of their own, not counted in the power row                              |
| analog supply        | vdd and vdd_line tied, fed through 1 Ω with 200 pF on the rail                                          |
| logic                | picoskew_ctrl co-simulated in Icarus through d_cosim on its own supply vddd                             |

The figures of section 7 hold for that swing. rx is AC-coupled and self-biased and still toggles at
a swing of 0 to 0.4 V, but n0's duty cycle then reaches 0.63 at ss, 1.14 V, −40 °C, 600 MHz (0.57 at
400 MHz, 0.52 to 0.54 at tt) against 0.50 at full swing, and the falling clk0 and clk90 edges move
with it (rx and drv0 schematic, runs of 7165f71).

The logic must have its own supply pin (vddd), which must not be shared with vdd_line, so that its
switching does not reach the line. d_cosim carries no supply current, so the loop's DJ and power
rows exclude the logic's supply. The logic's power is the flow's row logic_power (section 7), taken
with the logic bench's activity in lock.

picoskew_ctrl synthesises with Yosys to 4,779 cells, of which 609 are flops and 8 are the kit's
clock gate sg13g2_lgcp_1, with no other latch (the synthesis step of `make rtl-test` on the RTL as
at 5037a23).

The word output must leave reg1 its setup. reg1 loads 1.5 T after the clock edge that raises ck_upd,
so the word must settle within 1.5 T less div8's delay to ck_upd and reg1's setup, which is shortest
at 600 MHz. tdc is taken at the ck_upd edge with the TDC register's clock-to-q as its input delay.
ck_upd and pclk are asynchronous to each other and cross only through the logic's synchronisers and
handshakes. pclk must run whenever locked or cal_fail is used, because both are registered on it.

## 7 Specification

### 7.1 Runs

Each figure below names the run that made it. The runs are listed in the following table.

| run                    | what was run                                                                                                                                                                                               | source                                                                         |
|------------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|--------------------------------------------------------------------------------|
| CI                     | CI's sign-off run (`signoff run signoff/picoskew.toml` in `.ci/run` on a clean clone of commit 77ca498), every bench that a row reads, at tt, ss and ff and at each row's clocks                           | schematic, and for the model rows the model on that run's schematic block runs |
| seg_tt, seg_ss, seg_ff | seg bench design runs for the tuning curves (`signoff sim signoff/picoskew.toml seg --corner X`), commit c1573b6, whose circuits, benches and model are those of 77ca498                                   | schematic                                                                      |
| model_tt               | the model bench's script at tt with one block run at a time (`benches/model/model_bench.py --jobs 1`, given the tt header and the cells' netlists as signoff gives them), commit c1573b6, 9.2 core-minutes | model (schematic block runs)                                                   |

CI's run took 66.5 minutes wall on 8 cores. The benches of mismatch, path90, noise and the flow and
the fine cell's configuration were not part of it. Their figures come from the runs in the
following table: the flow's from CI's run of 7fbc2c9, and the others from design runs, each a
`signoff sim signoff/picoskew.toml BENCH --corner X` of the commit named or a sign-off run of the
fine cell's configuration.

| run | what was run | source |
|---|---|---|
| mm_tt, mm_ss, mm_ff | mismatch bench, 600 MHz, commits 87bae09 to 9f24e58 at tt and ea380f7 at ss and ff (one line run a sample at the corner's lock code found on the nominal models; the bench as it stands also searches in each sample), 20 samples at tt and 10 at ss and ff, with seeds from 1 | schematic with the kit's mismatch models |
| nom_tt, nom_ss, nom_ff | mismatch_nominal bench (the same command on the nominal models), 600 MHz, commits ea380f7 (tt), 87bae09 (ss) and 9f24e58 (ff) | schematic |
| path90_tt, path90_tt600, path90_ss, path90_ff | path90 bench at 400 and 600 MHz, commit 46524dc, vdd_line unfiltered | schematic |
| noise_tt_final, noise_ss_final, noise_ff | noise bench at 600 MHz, commit 5a17856 | estimate from schematic sensitivities and device noise |
| CI 7fbc2c9 | CI's run on a clean clone of 7fbc2c9, of which only the flow bench's figures are quoted here (ORFS, slow and fast Liberty corners, 5 % derate, typical for power), the present logic (RTL unchanged since 5037a23); the design run flow_main gave the same figures | routed logic |
| fine configuration | `signoff run signoff/fine.toml` (drc, lvs, pex, area, fine_ab), commit e406180; its faults on 6e5be69 | drawn and extracted layout |
| seg_tt_ext, seg_ss_ext, seg_ff_ext | seg bench with the extracted fine cell (layout of 395238f, whose a and b wiring e406180 keeps), design runs | schematic with the extracted fine cell |

### 7.2 Rows

Where a row is taken at two clocks, each cell holds the 400 MHz and the 600 MHz figure, and a row
of mismatch samples gives its mean − 3σ and mean + 3σ. A figure outside its limit is set in bold. A
stretch row is printed and gates nothing. Every row of the specification and of the project's own,
and the drawn fine cell's rows, are listed below with their limits and their figures at each corner,
in the form that `python3 doc/results.py --corners` prints from a sign-off run.

| row | figure | limit | tt | ss | ff | status | source | run |
|---|---|---|---|---|---|---|---|---|
| range_short | seg.margin_short_pct | ≥ 10 % | 25.19 | 11.34 | 46.25 | met | schematic | CI |
| range_long | seg.margin_long_pct | ≥ 10 % | 48.82 | 71.53 | 17.43 | met | schematic | CI |
| fine_overlap | seg.fine_overlap | ≥ 1 | 3.091 | 3.475 | 2.626 | met | schematic | CI |
| fine_step | model.fine_step_tdc | ≤ 1 | 0.451 | 0.501 | 0.397 | met | model on schematic block runs | CI |
| lock_tt | loop.locked, 400 / 600 MHz | ≥ 1 | 1 / 1 |  |  | met | schematic | CI |
| lock | loop.locked, 400 / 600 MHz | ≥ 1 | 1 / 1 | 1 / 1 | 1 / 1 | met | schematic | CI |
| static_error | loop.static_error_ps, 400 / 600 MHz | ≤ 20 ps | 0.32 / 2.34 | 4.45 / 1.84 | 2.81 / 0.01 | met | schematic | CI |
| static_error_10ps | loop.static_error_ps, 400 / 600 MHz | ≤ 10 ps (stretch) | 0.32 / 2.34 | 4.45 / 1.84 | 2.81 / 0.01 | met (stretch) | schematic | CI |
| static_error_fall | loop.static_error_fall_ps, 400 / 600 MHz | ≤ 20 ps (stretch) | 0.94 / 5.29 | 11.84 / 5.41 | 3.96 / 0.46 | met (stretch) | schematic | CI |
| dj | loop.dj_pp_ps, 400 / 600 MHz | ≤ 10 ps | 1.09 / 0.35 | 0.75 / 0.49 | 2.06 / 0.89 | met | schematic | CI |
| power | loop.power_mw, 600 MHz | ≤ 4 mW | 3.41 |  |  | met | schematic | CI |
| seg1_mismatch | mismatch.seg1_error_ps | −15 … 15 ps, mean ± 3σ of 20 samples | **−18.24** … 13.03 |  |  | **not met** | schematic, kit mismatch models | mm_tt |
| ripple | path90.ripple_pp_ps, 400 / 600 MHz | ≤ 20 ps | **22.5** / 15.3 | **25** / 16.3 | 19.7 / 13.4 | **not met** | schematic | path90_tt, path90_tt600, path90_ss, path90_ff |
| rj | noise.rj_rms_ps | ≤ 1 ps (stretch) | 0.404 | 0.678 | 0.283 | met (stretch) | estimate from schematic sensitivities and device noise | noise_tt_final, noise_ss_final, noise_ff |
| lock_time | model.lock_time_us | ≤ 3 µs | 2.32 | 2.2 | 2.58 | met | model on schematic block runs | CI |
| bandwidth | model.bandwidth_mhz | ≤ 5 MHz | 1.9 | 1.96 | 1.95 | met | model on schematic block runs | CI |
| agreement | agree.settling_error_pct | ≤ 20 % | 10 | 0 | 15.4 | met | model and schematic | CI |
| logic_bench | logic.failures | 0 | 0 | 0 | 0 | met | RTL against the model on schematic block runs | CI |
| reset_unknowns | logic.reset_unknown_outputs | 0 | 0 |  |  | met | RTL against the model on schematic block runs | CI |
| setup_slack | flow.setup_slack_ns | ≥ 0 ns | 0.031 |  |  | met | routed logic | CI 7fbc2c9 |
| hold_slack | flow.hold_slack_ns | ≥ 0 ns | 0.058 |  |  | met | routed logic | CI 7fbc2c9 |
| route_violations | flow.route_violations | 0 | 0 |  |  | met | routed logic | CI 7fbc2c9 |
| logic_power | flow.power_mw | ≤ 0.5 mW | **3.808** |  |  | **not met** | routed logic | CI 7fbc2c9 |
| fine_area | fine.area_um2 | reported (stretch) | 13,725 µm² |  |  | measured | drawn layout | fine configuration |
| rise_fall | seg.rise_fall_ps | ≤ 10 ps | 5.05 | 4.96 | 3.77 | met | schematic | CI |
| rise_fall_lock | seg.rise_fall_lock_ps | ≤ 5 ps | 1.14 | 3.78 | 1.47 | met | schematic | CI |
| line_runts | line.runts, 600 MHz | 0 | 0 | 0 | 0 | met | schematic | CI |
| retime_margin | retime.margin_ps | ≥ 0 ps | 232.9 | 23.3 | 399.9 | met | schematic | CI |
| retime_runts | retime.runts | 0 | 0 | 0 | 0 | met | schematic | CI |
| handover_step | model.handover_step_ps | ≤ 10 ps | **20.8** | **39.7** | **18.1** | **not met** | model on schematic block runs | CI |
| handover_glitch | loop.handover_glitch_ps, 400 / 600 MHz | ≤ 5 ps | **20.3** / **36.6** | **52.8** / **59.1** | **41.4** / **11.5** | **not met** | schematic | CI |
| ab_balance | fine_ab.ab_mismatch_pct | ≤ 2 % | 0.33 | 0.3 | 0.36 | met | extracted layout | fine configuration |
| drc | drc check | no violation | no violation |  |  | met | drawn layout | fine configuration |
| lvs | lvs check | layout matches schematic | 444 devices and 50 ports match |  |  | met | drawn layout | fine configuration |

Each run of the loop bench (one a corner and clock) follows a two-run scheme. Its settling run takes
the line as an event-driven model fitted to that corner's block runs, with the taps, tapers, TDC,
div8 and load enables on transistors and the logic co-simulated, and must meet the lock rule after
starting at least 4 fine codes from where it settles. Two starts of the whole dll_core on
transistors follow, one in lock and one off lock through a coarse hand-over, each with the logic
co-simulated, and locked is 1 only when both starts and the settling run pass. static_error, DJ,
power and the segment delays are taken over the window of the start in lock. The DJ row is the
rising 90° edge's, and the falling edge's DJ in the same run was 1.39 / 0.50 (tt), 0.50 / 0.28 (ss)
and 1.90 / 0.80 ps (ff). The power row is the analog supply's (vdd and vdd_line) and was 2.31 mW at
tt, 400 MHz in the same run. The seg rows take every C at F = 0 and F = 63, the slew code and the
codes that bracket the lock points, as section 9 plots. They are taken on the fine cell's schematic
with its estimated wire loads, and with the extracted fine cell range_short is missed at ss (section
8). The agreement row compares the model's settling time after a 500 → 550 MHz clock step with the
settling run's (9 against 10 updates at tt, 8 against 8 at ss, 15 against 13 at ff).

The figures of mismatch, path90, noise, the flow and the fine cell's layout come from the runs of
section 7.1. The mismatch bench takes the whole line at a lock code in 20 fixed-seed samples and
gives seg1 − line/4. The path90 bench takes rx, the 0° path, segment 1 and the 90° path at a frozen
code under 20 mV pp of 10 MHz ripple. The noise bench estimates random jitter from .noise at the
cycle's bias points and charge-kick sensitivities, since ngspice devices are silent in transient.
The flow bench takes the logic through the kit's stock OpenROAD flow with a 5 % derate at its slow
and fast Liberty corners. The fine cell's area comes from its drawn and extracted layout in a
configuration of its own.

## 8 Unmet rows

Six rows are missed at one corner or more. Five are measured and missed in the runs of section 7,
and range_short is missed with the drawn and extracted fine cell, with which the specification
judges it. Their figures and reasons are given below.

| row             | figure                                                                                                   | reason |
|-----------------|----------------------------------------------------------------------------------------------------------|--------|
| range_short     | −3.90 % at ss with the extracted fine cell (11.41 % at tt, 30.03 % at ff), against 10 %; 11.34 % at ss on the schematic | The drawn cell puts about 62 fF of wiring on each of a and b against the 7 fF the schematic estimates, because the unit array spans the register row and TopMetal1 buses and the off units' bottom plates hang on both nodes. D(0,0) grows to 461.2 ps at ss, above a quarter of the 600 MHz period (seg_ss_ext). The benches keep the schematic until the row is mended (range_short: attempts). |
| handover_step   | 39.7 ps at ss (20.8 at tt, 18.1 at ff), against 10 ps                                                   | The coarse steps are uneven (at tt 92.4 ps from C = 0 to 1 against 74 to 77 ps for the others), and the sequencer hands over every coarse step with one N̂cs. |
| handover_glitch | 59.1 ps at ss, 600 MHz (11.5 to 59.1 ps over the six runs), against 5 ps                                 | The registers load on the segment's falling input edge, so the falling clk90 edge in flight meets the new code. The rising edge lies within 1.1 ps of its interval. |
| seg1_mismatch   | −18.24 ps at tt (mean − 3σ of 20 samples), against −15 ps; at ss and ff (10 samples each) −17.80 … +16.07 and −15.33 … +8.56 ps | The systematic part is −2.9 to −3.9 ps (nom_tt, nom_ss, nom_ff), because n0's edges are sharper than n1's to n4's (drv0 is driven by rx), and σ is 4.0 to 5.7 ps, most of it from the coarse cell. Three attempts are recorded (seg1_mismatch: attempts): a load of about 85 fF on rx's output nulls the systematic part, and the coarse cell's exit devices at twice W and L halve σ but slow each segment by 70 ps. Neither is in the design. |
| ripple          | 25.0 ps at ss and 22.5 ps at tt, 400 MHz, against 20 ps; met at 600 MHz and at ff (13.4 to 19.7 ps) | The line moves 1.9 to 2.1 % per % of supply. A filtered vdd_line of 10.2 Ω and 1.62 nF met the row in the path90 runs made (15.3 and 16.3 ps at tt and ss, 400 MHz; ripple: attempts, attempt 1) but is not in the design, because the loop bench was not run with it and rise_fall read 10.01 ps at ss. |
| logic_power     | 3.81 mW at tt, against 0.5 mW                                                                            | The clock trees and the registers that still take ck_upd and pclk every cycle draw most of it in lock. Clock trees of sg13g2_buf_4 cut the total to 2.83 mW but missed setup by 0.203 ns at the word output (logic_power: attempts, attempt 3). |

With the drawn and extracted fine cell the segment's register does not load at tt, 600 MHz, at ss at
either clock, or at 1.14 V with ss transistors at −40 °C or tt transistors at 125 °C. It loads at ff
and at tt, 400 MHz. A line of drawn cells therefore does not lock at tt, 600 MHz or at ss. Where it
does lock (tt, 400 MHz and ff, 600 MHz), DJ is 25.0 and 22.2 ps pp against 10 ps, and at tt, 600 MHz
the analog supply draws 4.18 mW against the power row's 4 mW. These figures come from runs of
7165f71 with the extracted cell of e406180 in every segment and every other cell a schematic. The
retime bench on the extracted cells of 395238f and e406180 fails at tt (en reaches only 0.58 and
0.73 V at the enabled load) and gave a margin of 112.3 ps and no runt at ff (picoskew fine cell
layout, sections 3 and 5).

Three attempts at handover_step are recorded (handover_step: attempts). The best single N̂cs for the
line leaves 11.8, 16.2 and 9.5 ps at tt, ss and ff (handover_one_ncs_floor_ps in the same run), and
an N̂cs for each coarse step, each at its best whole value, leaves 4.5, 4.7 and 3.7 ps
(handover_floor_ps). At ss the rising and falling coarse steps differ by up to a code, and the TDC
reads only the rising edge, so the row needs coarse steps that are even on both edges. The hand-over
glitch is measured on the off-lock start, from the first clk90 edge after reg1 loads the hand-over
word against the interval between clk90's delays on the edge before the load and on the second edge
after it.

Three attempts at handover_glitch are recorded (handover_glitch: attempts). Clocking the fine flops
later, apart from the coarse flops, clears the falling edge at ss (6.5 ps, rising) and raises the
retime margin at ss to 56.6 ps, but leaves 27.6 and 44.2 ps at tt and ff, 400 MHz, since one fixed
delay can't follow the edge at every corner; it needs a change inside the fine cell and is not in
the design.

## 9 Tuning curves

One segment's rising delay D(C, F) at tt, ss and ff is plotted in doc/tuning.png, from the seg bench
runs seg_tt, seg_ss and seg_ff (schematic), by doc/plots/tuning.py. Points are measured codes and
straight lines join them. The dashed lines are the lock points of 625 ps (400 MHz) and 417 ps (600
MHz).

![Segment delay D(C, F) at tt, ss and ff](tuning.png)

The segment's parameters from the same runs are listed below.

| figure                                   | tt                    | ss                   | ff                    |
|------------------------------------------|-----------------------|----------------------|-----------------------|
| D(0, 0) (ps)                             | 187.2                 | 261.6                | 137.0                 |
| coarse step Δc (ps)                      | 79.63                 | 111.9                | 58.38                 |
| fine step Δf (ps)                        | 4.543                 | 7.082                | 2.894                 |
| coarse step in fine codes, N_cs = Δc/Δf  | 17.53                 | 15.80                | 20.18                 |
| span D(7, 63) − D(0, 0) (ps)             | 843.0                 | 1,228                | 590.5                 |
| 400 MHz lock code C, F (rise / fall, ps) | 5, 7 (622.5 / 623.2)  | 3, 2 (623.2 / 627.0) | 7, 27 (624.1 / 622.6) |
| 600 MHz lock code C, F (rise / fall, ps) | 2, 12 (417.8 / 416.7) | 1, 4 (416.2 / 416.8) | 4, 14 (417.9 / 418.3) |
| codes measured                           | 17                    | 17                   | 19                    |
| core-minutes / wall minutes              | 6.86 / 6.9            | 7.07 / 7.1           | 7.17 / 7.2            |

Δc is the mean coarse step over C = 0 … 6 at F = 0 and F = 63, and Δf the mean fine step over every
C. The tables of the three runs equal those of the seg bench in CI's run of 77ca498 code for code,
so the seg rows of section 7 are also the figures of these runs. The whole line's fine gain in TDC
steps a code, K = 4·Δf/t_TDC, is 0.445, 0.494 and 0.386 at tt, ss and ff with the TDC steps of the
model bench in CI's run (40.81, 57.40 and 29.96 ps).

## 10 Lock transient

A start from reset at 400 MHz is plotted in doc/lock_transient.png, made by doc/plots/lock.py. It is
the model's cold start on the block tables of the model bench in CI's run at tt (the model on
schematic block runs, the same start whose lock time is the tt figure of the lock_time row). The
script runs the model again on those tables, checks each update against the trace that the bench
printed, and runs on for 40 updates after lock. The upper panel is the whole line's rising delay for
the word set at each update, and the lower panel the TDC reading. The run model_tt printed the same
trace, update for update, and the same figures.

![Model lock transient from reset at 400 MHz, tt](lock_transient.png)

In this start the search stops at C* = 6 at update 23 (0.46 µs). The two crossings give F1 = 8 at C
= 5 and F2 = 24 at C = 4 (N̂cs = 16), the probe walks F from 16 to 32 at C = 4, and the word returns
to the centre crossing (C = 4, F = 24) at update 69. The arithmetic gives K̂f = 57/128 and g/K̂f =
72/256, and tracking starts at update 100. Every reading from update 70 on is zero, so the word does
not move again, and locked is asserted at update 116 (2.32 µs), 16 updates into tracking.

## 11 Phase noise by source

The phase noise of the 90° edge by source at tt, 600 MHz is plotted below from the noise bench's
run noise_tt_final by doc/plot_noise.py. It is an estimate from simulated sensitivities and device
noise (doc/noise.md).

![Phase noise of the 90° edge by source, tt, 600 MHz (estimate)](noise_phase.png)

## 12 Fine cell layout

The fine cell's drawn layout, 400.8 × 34.2 µm, is shown below, plotted from the GDS that
`make layout` writes by layout/plot_fine.py. The register row lies above its switches and the
interleaved load units of a and b.

![The fine cell's layout](fine_layout.png)
