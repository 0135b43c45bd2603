# picoskew control logic: sequencer, lock detection and clock watch

picoskew_ctrl brings the line from reset to lock, keeps it there with the tracking filter, and
watches the update clock. It runs in two clock domains: the sequencer and the tracking filter on
ck_upd (reset rst_n, asynchronous), the APB registers (doc/registers.md) and the clock watch's
judgement on pclk (reset presetn). It is synthesisable SystemVerilog, one module a file in rtl/.
Rules marked [case n] answer the cases of the second review of the plan (doc/design_review.rst);
the other tags name findings of the plan's design review (doc/design_review.rst). The logic consists of the
modules below.

| module | domain | function |
|---|---|---|
| picoskew_ctrl | both | top level |
| picoskew_seq | ck_upd | steps 1 to 4, gain estimate, lock and loss of lock |
| picoskew_track | ck_upd | reading register, tracking filter and the word register |
| picoskew_clkwatch | both | Gray counter on ck_upd, windows and judgement on pclk |
| picoskew_regs | pclk | APB registers, cal_fail, lock and loss counts |
| picoskew_cdc_bus | both | bus crossing by a continuous two-phase handshake |
| picoskew_cdc_req | both | restart request with its cause, four-phase handshake |
| picoskew_sync | any | two-flop synchroniser |
| picoskew_clkgate | any | clock gate: the kit's sg13g2_lgcp_1, a latch and an AND in simulation |

## 1 Ports

The ports of picoskew_ctrl are listed below.

| port | direction | width | function |
|---|---|---|---|
| ck_upd | in | 1 | update clock, the reference divided by 8 |
| rst_n | in | 1 | asynchronous reset of the ck_upd domain, active low |
| tdc | in | 8 | TDC thermometer; e = ones − 4 |
| hold | in | 1 | hold (section 7), asynchronous, synchronised into both domains |
| word | out | 20 | pre-decoded code word (doc/blocks.md), changes only on ck_upd |
| locked | out | 1 | sequencer locked and clock good (section 4.3), registered on pclk |
| cal_fail | out | 1 | sticky failure flag, registered on pclk |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB slave |
| prdata[31:0], pready | out | | APB slave, no wait states |

## 2 Timing of a reading

The TDC's output register loads at ckr edge 7 after ck_upd, and picoskew_track registers its
reading (e = ones − 4) at the next ck_upd edge. A reading taken at update n belongs to the word set
at update n − 1, and to no older word (doc/blocks.md, Retiming and read-out timing). The sequencer
and the filter act on the registered reading at the edge after it was taken, so a word set at update
n is answered at update n + 2: the loop has two updates of delay. The sequencer loads the code it
decides into the word at that same edge, through picoskew_track's preset input. The path from tdc
ends at the reading register, and the update path holds a multiply by g/K̂f, two saturating adds
and the word's decode, with no divide.

## 3 Start-up sequence

### 3.1 Step 1: reset

The word is set to C = 0, F = 0 (the shortest delay), the filter's accumulator is cleared by the
preset, and K̂f and N̂cs return to their defaults (0.5 and 16). The code is held for four updates.
rst_n and every restart enter here.

### 3.2 Step 2: coarse search [L2]

C rises by one from 0 at F = 0. A reading is early when e ≤ −1 and late when e ≥ 0, so a zero counts
as late. Below half a period the line reads late (the TDC sees the falling edge), so the search stops
only at the first late reading after an early one has been seen, at C = C*, and step 3 starts at
C1 = C* − 1. When C = 7 is reached with no stop, step 3 starts at C1 = 7.

### 3.3 Codes held for three updates, probe codes for two [case 1]

In steps 2 and 3 a search or crossing code is held for three updates, and only the third
registered reading after it is used. The first registered reading after a new code belongs to the
word before it, and the second is the first that belongs to the code, so a search or crossing
decision has one update to spare whatever the load edge turns out to be at a corner or after a
later change of the read-out, and the search never records C* one step too high. A probe code is
held for two updates and its second registered reading is used: a probe step moves the line by one
fine code, less than a TDC step, and the 17 codes then cost 17 updates less of lock time. The model
uses the same rules. Every path is timed at its real period.

### 3.4 Step 3: gain estimate [O2]

1. First crossing. At C1, F moves toward the crossing by 2|e| codes each reading (the default
   K̂f = 0.5 at g = 1), by |e| from the first change of sign, until a reading of 0 gives F1. F at 63
   still early, or at 0 still late, is a failure (cause 8).
2. Second crossing, one coarse step over. At C1 − 1 the search for F2 starts at F1 + 16, and at
   C1 + 1 (used first when C1 = 0) at F1 − 16. A side whose crossing lies outside 0 … 63 is left for
   the other one; when neither side has its crossing inside, no pair fits. N̂cs = |F2 − F1|.
3. Probe. The crossing farther from the ends of the fine range (F1 or F2) is the centre Fc. The
   probe holds the 17 codes s … s + 16, s = Fc − 8 limited to 0 … 47, in rising order, and keeps the
   readings inside the TDC's linear range (−3 … +3) up to the first saturated reading (±4) after a
   kept one. The codes beyond that reading can bring the line's falling edge into the TDC, whose
   readings have the opposite slope. K̂f is the least-squares slope of the kept readings over F.
4. Arithmetic. num and den of the slope are formed in 8 updates and loaded into the divider in
   one more. Each division then takes 11 updates, one for each of its 10 quotient bits and one to
   take the result (section 6): first K̂f, then, where no pair fitted (lock at C = 0 with
   F1 < N_cs, the short end), N̂cs = 8/K̂f from the chain's designed ratio Δc/t_TDC = 2 and K̂f
   counted over four segments, and last the filter's gain g/K̂f, with g as GAIN.g stands then. The
   arithmetic therefore takes 31 updates, or 42 with a derived N̂cs, and STATUS.ncs_derived stays
   set until step 4 measures N̂cs (section 3.6). The word is meanwhile held at the centre
   crossing.
5. Windows. K̂f must lie in 0.25 … 0.99 (cause 9; the upper limit keeps a code inside the zero
   bin) and N̂cs in 8 … 40 (cause 10, below the 48 at which the hand-over thresholds F < 8 and
   F > 55 would meet). A crossing not found within 24 readings is cause 11.

A failure stops the sequencer with the word held, shows STATUS.step = 0 and sets cal_fail. Clearing
STATUS.cal_fail restarts it (cause 6).

### 3.5 Step 4: tracking and lock [O5]

picoskew_track is preset to the centre crossing and then tracks on every update with g/K̂f and
N̂cs from step 3, handing over between coarse codes at F < 8 and F > 55. A zero reading changes
nothing, so it never hands over. A write to GAIN.g takes effect when step 3 next forms g/K̂f. The sequencer locks after 16 updates in a row with |e| ≤ 1 (LOCK_CFG.lock_run),
and restarts at step 1 after 16 updates in a row with |e| = 4 (LOCK_CFG.loss_run, cause 1). Such a
restart after lock is counted in COUNTS.losses; every lock is counted in COUNTS.locks.

### 3.6 N̂cs measured at the first upward hand-over

A derived N̂cs can be far from the line's coarse step, because it rests on the designed ratio
alone. Step 4 therefore measures it across the first upward hand-over, where the loop finds the
same delay one coarse code higher. The rule is given below.

1. At the update after C rises, the sequencer keeps the mark F + N̂cs, that is the F before the
   hand-over. The reading applied at that update still belongs to the old coarse code and is not
   used.
2. The next zero reading gives N̂cs = mark − F. A value in 8 … 40 replaces N̂cs and clears
   STATUS.ncs_derived. A value outside is dropped, and the next upward hand-over measures again.
3. A downward hand-over before that zero drops the mark.

F at the zero belongs to the word after the one that read zero, and the zero lies at the edge of
the zero bin the loop came from, so the measurement can be up to a bin (1/K̂f, about 2 fine codes)
and a filter step from the step across the hand-over. A clock that keeps moving adds its drift
until the zero. The registers (the last C, the mark and a flag)
sit behind the calibration registers' clock gate, which opens in step 4 only while a derived N̂cs
waits for its hand-over and zero.

The results below come from a lock at the short end followed by a slow fall of the clock until
C 0, F 60 is one period. The fall leaves the band, so it ends before the clock watch judges its
second window.

| run | line | derived N̂cs | measured N̂cs | step across C 0 to 1 |
|---|---|---|---|---|
| logic bench, tt (case short_end_handover, block tables of CI's run of 7fbc2c9) | tt line and TDC chain scaled to one period at 600 MHz at C 0, F 10 | 18 | 19, 5 updates after the hand-over | 20.6 codes |
| the same, ss | ss line and chain scaled, C 0, F 9 | 17 | 17, 2 updates after | 18.3 codes |
| the same, ff | ff line and chain scaled, C 0, F 12 | 20 | 22, 8 updates after | 24.3 codes |
| tb_ctrl (make rtl-test) | linear, 4 (358 + 120 C + 5.94 F) ps; clock 600 to 350 MHz over 500 updates | 16 | 19 | 20.2 codes |

### 3.7 Restarts [L1]

Every restart enters step 1, so tracking is reached only through the search from C = 0, which keeps
the line off two periods while four segments at C = 0, F = 0 are shorter than a period. The causes
are loss of lock, the clock watch (section 4), CTRL.restart, the retry after a failed calibration
and the end of bypass or override (section 7); the register map's section 3 lists them. A restart
ordered while ck_upd is stopped is carried out on the first edges after it returns.

### 3.8 Lock time

Step 1 takes 4 updates, the probe 34, the arithmetic 31 (42 with a derived N̂cs) and the lock run
16; the search and the two crossings take the rest, three updates a code. Against the line model of
tests/logic/tb_ctrl.sv, lock is reached 105 to 129 updates after rst_n across 400 to 600 MHz at six
line corners (one of them with uneven TDC steps), in 144 updates with no stop up to C = 7 and in
149 where both sides of the second crossing are tried (make rtl-test). At 400 MHz (ck_upd at
50 MHz) 129 updates are 2.58 µs. The model bench gives each corner's figure from its block runs
(picoskew loop model, section 3).

## 4 Clock watch [L3]

### 4.1 Counting

A 5-bit Gray counter runs on ck_upd. pclk reads it through two-flop synchronisers, converts it to
binary and adds the difference from the previous cycle to the window's count. A sample taken while
one bit moves is the value before or after that edge, so every sample is a valid count even with
ck_upd faster than pclk. The clock is active while an edge has been seen within the last 64 pclk
cycles. A window lasts 1,024 pclk cycles, which at 100 MHz gives 512 to 768 counts for a 400 to
600 MHz clock; CLKWIN accepts 480 to 800 by default.

### 4.2 Windows judged only when they began with the clock running [case 3]

Outside hold, a fresh window starts after presetn and when edges return after a stop, and only
windows that began and ended with the clock running are judged. A partly filled window (the clock
stopped or started inside it) is discarded. A judged count outside CLKWIN sets cal_fail and restarts
the sequencer (cause 2). A window with no edge at all sets cal_fail and STATUS.clk_stopped and orders
a restart that is carried out when edges return (cause 3). Edges that return four times with no
window judged in between are treated as a count outside CLKWIN. cal_fail stays set until written.

### 4.3 Clock good and the locked output

The clock is good while it is active, the last judged window was inside CLKWIN, and no stop has
occurred since that window. Before the first window after presetn is judged the clock counts as
good, so that lock is not delayed by a window. The locked output (and STATUS.locked) is the
sequencer's lock while the clock is good. A stop therefore drops locked about 70 pclk cycles after
the last edge, and after edges return locked waits for the next judged window, which must also pass
the rule of 4.4. Note that locked and
cal_fail are registered on pclk, which must run whenever they are used.

### 4.4 Clock count stored in lock [case 2]

While locked, the clock watch keeps the count of the first judged window. If a later judged count
differs from it by more than 15 %, the sequencer restarts at step 1 (cause 4) without cal_fail. A
line held at 400 MHz codes and resumed at 600 MHz is then never tracked from the held codes, which
lie beyond 3T/2 there and would walk to 2T with locked = 1.

## 5 Clock-domain crossings

The status of the ck_upd domain reaches pclk, and GAIN.g and LOCK_CFG reach ck_upd, through
picoskew_cdc_bus: the source loads a holding register only while no transfer is in flight and
toggles a request, and the destination copies the holding register once the synchronised request
has changed. The holding register is still during the whole transfer, so the only timing exception
is the path from it to the destination's copy, at most one destination period. Transfers repeat for
as long as both clocks run, so a reset of one side alone is mended by the next transfer.

Restart requests cross by a four-phase handshake with their cause (picoskew_cdc_req), acted on at
the rising edge of the request only, so that a reset of either side alone never orders a restart.
Lock and loss events cross the same way, one request synchroniser each, into the COUNTS counters, so
rst_n alone (presetn high) never moves COUNTS. Two events of one kind less than a handshake apart
would merge into one; locks are more than 60 updates apart.

## 6 Fixed-point formats

The formats of the gain estimate and the filter's inputs are listed below.

| quantity | format | range |
|---|---|---|
| K̂f (GAIN.kf) | unsigned Q1.7 | 0.25 … 0.99 accepted |
| N̂cs (GAIN.ncs, preset_ncs) | unsigned integer, fine codes | 8 … 40 accepted |
| probe offset d = F − s | unsigned, 5 bits | 0 … 16 |
| n, Σd, Σd², Σe, Σd·e | 5, 8, 11 bits unsigned; 7, 11 bits signed | 17 points at most |
| num = nΣde − ΣdΣe, den = nΣd² − (Σd)² | 24-bit two's complement | 0 < num, den < 2^15 when valid |
| K̂f = round(128·num/den) | restoring division, one bit an update, 10 quotient bits | overflow reads as 255 |
| derived N̂cs = round(1024/K̂f) | same divider | |
| g/K̂f = round(2^(15−gain_sh)/K̂f code) (gain_kf) | same divider, unsigned Q2.8 | 32 … 256 inside the K̂f window |
| acc | unsigned 6.4, F + n/16 | 0 … 63 + 15/16, saturating |
| filter step | round(\|e\|·gain_kf/16) acc LSBs, halves up, against the sign of e | at most 16 codes |

## 7 Modes

CTRL.mode selects one of the four modes below. The hold pin holds in track and hold mode alike.
Priority in ck_upd is rst_n, restart, bypass or override, hold.

| CTRL.mode | mode | word | sequencer | locked |
|---|---|---|---|---|
| 0 | track | from the sequencer and the filter | steps 1 to 4 | as section 4.3 |
| 1 | hold | frozen, acc with its fraction | every register kept, no run counted | kept |
| 2 | bypass | C = 0, F = 0 | held at the entry of step 1, cause 7 | 0 |
| 3 | override | OVERRIDE.c (values above 7 give 7), OVERRIDE.f | held at the entry of step 1, cause 7 | 0 |

### 7.1 Crossing into ck_upd

CTRL.mode, the OVERRIDE code and the hold request of the pclk domain (CTRL.mode = 1, the
synchronised pin, or a stop in hold that waits for its count) reach ck_upd with GAIN.g and LOCK_CFG
through the configuration's bus crossing (section 5), so a mode and its code arrive together. The
pin is also synchronised into ck_upd on its own and holds from the second ck_upd edge after it
rises. That hold is kept until the crossing shows it, because the transfer in flight when the clock
stops can be older than the pin and is delivered first after the return. A pin pulse too short to
cross is let go 32 updates after it ends. The pin must be high for at least 3 updates before ck_upd
stops.

### 7.2 Hold

In hold the reading register keeps loading, but no reading is used: the word, the accumulator with
its fraction and every register of the sequencer keep their values, and neither the lock run nor the
loss-of-lock run counts. After the release the word stays held for four more updates, so the first
reading used belongs to a word held for at least four updates. A restart outranks hold: it enters
step 1 (C = 0, F = 0), and the sequencer waits there until the release.

### 7.3 Clock watch in hold [L4]

A window with no count in hold sets STATUS.clk_stopped and drops locked (section 4.3), but it sets
no cal_fail and orders no restart. After a stop in hold, the release is honoured only once a judged
window lies inside CLKWIN, and tracking then resumes from the held codes. The 15 % rule of section
4.4 and a count outside CLKWIN act in hold as they do outside it, so a clock that returns more than
15 % away restarts at step 1 (cause 4) and one outside CLKWIN sets cal_fail (cause 2) and keeps the
hold until a count lies inside CLKWIN again.

### 7.4 Bypass and override [L1]

In bypass and override the sequencer stays at the entry of step 1 with the word at the mode's code,
and STATUS.cause reads 7. A return to track or hold therefore starts step 1 from its first update,
and tracking is reached only through the search from C = 0.

### 7.5 Results

The logic bench at tt (a design run with `signoff sim`, block runs of the schematic, 129 of 129
cases passed) gives the figures below for the modes. The same cases passed at tt, ss and ff in CI's
run of 9775a8b, whose logic_bench row was met. T is the clock period at the relock.

| case | result |
|---|---|
| hold at 400 MHz, clock to 600 MHz in hold, release | step 1 (cause 4) 436 updates after the change, lock at 1.000 T |
| locked at 400 MHz (C 4, F 24), override at C + 4 (clamped to 7), then track | step 1, lock 115 updates later at 0.999 T |
| locked at 400 MHz, bypass, then track | step 1, lock 115 updates later at 0.999 T |
| hold pin raised 3 updates before the clock is parked for 50 µs, back at 500 MHz | word kept bit for bit, cal_fail 0, release honoured 646 updates after the return, \|e\| ≤ 1 from the first update after it |
| the same, back at 600 MHz | step 1 (cause 4), lock 115 updates later at 1.000 T |
| the same, back at 700 MHz | cal_fail 1 (cause 2), locked 0 |
| hold pin raised 3 updates before the clock stops for 2 µs inside a window | word kept, no cal_fail or restart, release honoured 647 updates after the return |

## 8 Clock gating [S16]

Registers that load once per calibration, per transfer or per write are clocked through
picoskew_clkgate, which synthesis maps to the kit's latch-based gate sg13g2_lgcp_1. Each gate's
enable is true whenever one of its registers can change, so the gating leaves every update as it
was. The gated groups are listed below.

| group | clock | enabled when |
|---|---|---|
| sequencer's calibration registers (crossings, sums, divider, K̂f, N̂cs, g/K̂f, the hand-over's mark) | ck_upd | outside step 4, the failed state and hold, at a loss of lock, a restart, bypass or override, and in step 4 while a derived N̂cs waits (section 3.6) |
| holding register of each bus crossing | source clock | a transfer starts |
| destination register of each bus crossing | destination clock | a transfer arrives |
| configuration (GAIN.g, LOCK_CFG, CLKWIN, CTRL.mode, OVERRIDE) | pclk | an APB write |
| COUNTS | pclk | a lock or loss event, or a write to COUNTS |
| clock watch's judged count and the count stored in lock | pclk | a window ends |

Yosys (make rtl-test) gives 609 flops and 8 gates. In the logic bench's dump of 1,000 updates in lock
at 600 MHz (`--vcd`, saved linear line table), the calibration registers' clock has no edge and each
crossing's gated clocks have 222 or 223 edges against 1,000 of ck_upd. The filter's registers, the
sequencer's lock state, the clock watch and the synchronisers stay on the free-running clocks.
