picoskew design review
======================

1 Findings and how they are judged
----------------------------------

picoskew was reviewed four times. The plan was read against the specification before any circuit
existed, for faults in ordinary operation (O1 to O5), at limits, errors and mode changes (L1 to L5)
and against the budgets (B1 to B5), and six smaller faults were named and handled without expansion.
The revised plan was read once more and three cases held (cases 1 to 3). The first loop was then
reviewed with every analog block as a first-cut schematic, the tracking filter and the loop bench,
and one segment was simulated at 600 MHz to look at its fine node and both edges (R1 to R8). The
plan as revised after that review was read once more (R9 to R13). The loop that locked at every
corner was reviewed in its netlists, benches, logic and CI cost (S1 to S10), the plan revised after
it was read once more (S11 to S15), and the first routed logic added S16. The specification as
built was reviewed after CI's run of 9775a8b (T1 to T10), the plan revised after it was read once
more (T11 to T15), and a reading of the flops, the TDC, rx and div8 with small decks of their own
found two more faults (T16, T17). Every finding changed the design or the plan, and no limit of the
specification was eased.

Severity is judged as follows. A high finding breaks the loop's function or a row of the
specification in ordinary use. A medium finding breaks a row at one corner or in one mode, or leaves
a test unable to decide. A low finding costs area or time, or concerns how a figure is stated.

Every figure names its bench and corner. Circuit figures are from schematic runs, except those that
name the fine cell's drawn and extracted layout. make rtl-test runs the logic's Icarus benches and
its Yosys synthesis (at the S findings: tb_track 152 passed, tb_ctrl 3,194 passed, synthesis of
picoskew_ctrl to 4,484 cells and 549 flops with no latch, tb_gl 7 passed with 0 mismatches in 12,880
comparisons against the RTL, in all 3,354 passed and 0 failed). The present RTL, with its clock
gates and the measured N̂cs, synthesises to 4,779 cells, of which 609 are flops and 8 clock gates,
with no other latch (Yosys as make rtl-test runs it, RTL as at 5037a23). The logic bench makes its
own block runs at each corner and runs picoskew_ctrl against that corner's model in 126 cases and
one directed case for each coarse code whose F = 0 delay is one period inside the band (129 at tt in
the present design run). Its failures were 0 at tt, ss and ff, and reset_unknown_outputs 0 at tt, in
CI's run of 9775a8b. The rows of the R findings quote the runs made before the S findings changed
the design, and the rows of the T findings name the part still to come where the fix is not built. A
row marked pending names its entry in the sign-off's pending list (signoff/pending).

2 Findings
----------

The findings are listed below with their failing case, severity, fix and the run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 12 24 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - O1 Power-up word stops the line
     - Reset-less retiming flops power up to a coarse code that selects no stage, so segment k
       passes no edge and reg k, clocked only by that edge, never reloads (68 % of power-ups at Nc =
       24).
     - high (the line stops for good)
     - Nc = 8 with a total one-level NOR3 decode in coarse, so any 20-bit word selects exactly one
       stage and every fine bit is one switched unit. The first loop found a second way to stop, a
       segment at C = 7, F = 63 swallowing the high pulse (R1, Design failures 26), which the split
       fine load removes. The short transistor starts from every flop at 1 and at 0 [R6] are the
       loop bench's ``--o1`` runs (make loop-o1), a design run kept out of CI for its time.
     - loop bench ``--o1`` (make loop-o1), 600 MHz, every flop and copy latch at 1 and at 0, the logic
       in reset: from every flop at 1 and from every flop at 0, at tt, ss and ff, no register sample off the
       reset word (0 of 8 each), and n1 to n4 missed no rising edge and showed no runt from cycle 13 on (design run, schematic).
       Rerun on the present cells (one word bus, every retiming flop, cflop, enable flop and enable
       latch at 1 and at 0; runs o1_tt, o1_ss, o1_ff, the cells as at commit 42a47f3): the same, 0 of 8 at every
       corner. Line bench, 600 MHz, four segments at C = 7,
       F = 63: runts_c7_f63 0 at tt, ss and ff (sign-off run, schematic).
   * - O2 Gain estimate runs off the fine range
     - With the search at F = 16 and 31 fine codes, the probe and the second crossing leave the fine
       range in about 30 % of the 400 to 600 MHz band, so K̂f comes out up to 37 % low (bandwidth
       6.2 MHz) or the calibration fails.
     - high
     - 63 fine codes, and the search runs at F = 0. N̂cs is taken from two crossings one coarse step
       apart on the side that fits, or as 8/K̂f at the short end. K̂f is the least-squares slope of
       the readings inside the TDC's linear range, which end at the first saturated reading after a
       kept one (Design failures 36). The hand-over thresholds are F < 8 and F > 55 (picoskew
       control logic, section 3.4). The overlap is a seg bench figure (B2).
     - Logic bench at tt, ss and ff, 400 to 600 MHz in 2 MHz steps with the cold starts and the
       exact crossings: 320 lock cases, 0 failed, no cal_fail, line 0.984 to 1.014 T, worst \|K̂f/K
       − 1\| 3.6 % (tt), 6.2 % (ss), 4.3 % (ff). N̂cs was derived at the short end in none of them.
       tb_ctrl: 606 cold starts on six line models, K̂f within 15 % in every one (worst 7.7 %).
       Model bench, 400 to 600 MHz: bandwidth_mhz tt 3.50, ss 3.59, ff 3.48 (sign-off run,
       schematic).
   * - O3 Unequal node loads
     - n1 to n3 drive the next segment's input and n4 only the TDC tap, so segment 4 is faster by 65
       to 100 ps and segment 1 differs from a quarter of the line by 16 to 25 ps, which breaks
       seg1_mismatch on its mean and static_error at ss.
     - high (two rows of the specification)
     - Every node n0 to n4 carries one segment input (a dummy coarse on n4) and two taps, and n0 is
       driven by a copy of drv (dll_core). The segment has no input buffer since R2, so the load on
       a node is the next segment's entry NANDs. One difference remains, because drv0 takes rx's
       sharp edge where a segment's drv takes the exit node b: it moves the TDC's zero by about −4
       (tt) to −8 ps (ss), which the TDC's trim takes in (Design failures 31). The mismatch bench,
       which shows the systematic part without the loop, is built: −3.89, −3.02 and −2.94 ps rising at
       tt, ss and ff (mismatch_nominal design runs nom_tt, nom_ss and nom_ff, 600 MHz), against the
       2 ps aimed at (T3).
     - loop bench, start in lock, 400 and 600 MHz: hold_seg1_less_quarter_line_ps tt −4.5 and −4.8
       ps, ss −6.7 and −3.1 ps, ff −3.7 and −3.8 ps; every reading within a step of n4 − n0
       (sign-off run, schematic)
   * - O4 Untimed code bus, TDC read on its edge
     - At ss, 600 MHz the word leaves the logic 1.05 to 1.35 ns after ck_upd and lands on reg1's
       load edge, so reg1 catches a mixed word (a jump of 16 fine codes copied down the chain), and
       the TDC is read with 0.3 ns of margin.
     - high (the DJ row)
     - reg1 loads once in eight n1 edges. Its enable is (c = 3) from div8, taken on n1's falling
       edge and again on the next falling edge, so reg1 loads after edge 1. Every register loads on
       its segment's falling output edge [R9], and reg(k) takes reg(k−1)'s word through that
       segment's lock-up latches a period later, so the word is in all four by edge 5 (Design
       failures 38). The TDC's output register loads at ckr edge 7 (en_tdc = (c = 2)). The flow is
       to constrain both paths as multicycle paths; the flow bench's constraints instead take tdc at
       the ck_upd edge within one line-clock period and give word an output delay that leaves reg1
       its setup, with no multicycle path. The sweep of the word's launch delay over a period is not
       built.
     - Loop bench, every start: hold, off and handover_register_errors 0 at tt, ss and ff, 400 and
       600 MHz (sign-off run, schematic). Retime bench on the latch cells: loads_missed 0 of 17
       (tt), 13 (ss) and 23 (ff), loads_spurious 0, every enabled load taken (design runs,
       schematic); before the latches 3, 5 and 3 loads were missed where the copy raced
   * - O5 A 500 to 550 MHz step trips loss of lock
     - At ff the line must shorten by 182 ps, 13 TDC steps, so the TDC saturates at e = 4 for about
       10 updates and loss of lock after 8 fires. The restart then ends in cal_fail or at two
       periods.
     - high
     - t_TDC ≈ Δc/2 widens the TDC's linear range to ±4 t_TDC (B2). Loss of lock needs 16 saturated
       updates in a row (LOCK_CFG.loss_run), in the logic and in the model alike.
     - Logic bench at tt, ss and ff, 500 to 550 and 550 to 500 MHz: no restart, COUNTS.losses
       unchanged, \|e\| ≤ 1 from 4 to 9 updates after the step (30 allowed). tb_ctrl: 15 saturated
       readings keep lock, and the 16th restarts at step 1 with cause 1. The agree bench at ff is
       pending under ``agree``.
   * - L1 Restart at the current code
     - At ss, locked at 400 MHz, held and resumed at 600 MHz (4D/T = 1.5), a restart at step 2 from
       the held code climbs to 2T and locks with clk90 at 180 degrees. Leaving override above the
       lock code does the same.
     - high (lock at two periods)
     - Every restart enters step 1, with C = 0, F = 0, acc cleared and the default K̂f and N̂cs
       (picoskew control logic, section 3.6). The causes are loss of lock, the clock watch,
       CTRL.restart and the retry, and leaving override or bypass once the modes are built.
     - tb_ctrl: every restart in the bench entered step 1 with the reset word (0 bad). Logic bench
       at tt, ss and ff: 16 readings of −4 in lock and a step from 600 to 400 MHz each restart at
       step 1 and lock again at 0.992 to 1.001 T, except at ss, where the 600 to 400 MHz step is
       tracked without a loss (0.997 T). Logic bench at tt (design run, 129 of 129 cases): override
       at the lock code with C + 4 and bypass each restart at step 1 when left and relock at
       0.999 T; hold at 400 MHz resumed at 600 MHz restarts at step 1 and relocks at 1.000 T. The
       same cases passed at ss and ff in CI's run of 9775a8b (logic_bench met at every corner).
   * - L2 Zero reading at the crossing
     - With the line at C* − 1 within half a TDC step of T, the readings −4, 0, +4 give no early
       then late pair, so the search runs on to 2T (or cal_fail at ff) in 8 to 12 % of the band.
     - high
     - A reading is early when e ≤ −1 and late when e ≥ 0, and the search stops at the first late
       reading after an early one (picoskew control logic, section 3.2).
     - Logic bench at tt, ss and ff: 4 D(C, 0) = T exactly for every C inside the band (3 cases at
       tt, 2 at ss, 3 at ff) locks at 0.990 to 1.011 T, and the 303 sweep cases lock at one period.
       The sweep is in 2 MHz steps, not the 1 MHz the finding asked for. tb_ctrl: 4 D(3, 0) = T
       stops the search at C* = 3.
   * - L3 Clock watch aliasing
     - ck_upd at 75 MHz is high for less than a pclk period, so an edge counter synchronised to a
       100 MHz pclk aliases (600 MHz reads as 25 MHz), sets cal_fail at every corner above 400 MHz,
       and can't tell 1 GHz from 600 MHz.
     - high
     - A 5-bit Gray counter on ck_upd is read on pclk through two-flop synchronisers. A window of
       1,024 pclk cycles gives 512 to 768 counts in the band, and CLKWIN accepts 480 to 800
       (picoskew control logic, section 4).
     - tb_ctrl and logic bench at tt, pclk 100 MHz: ck_upd at 50, 62.5 and 75 MHz gives no cal_fail
       and locked high, and at 0, 45, 80 and 125 MHz sets cal_fail with locked low.
   * - L4 Hold across a stopped clock
     - Locked at 500 MHz, in hold, with the clock parked for 50 µs, the clock watch sets cal_fail,
       locked falls, and the held codes are thrown away for a search of 1.5 to 1.8 µs while data
       flows.
     - medium (only with hold in use)
     - In hold a count only sets STATUS.clk_stopped and qualifies the release, and tracking resumes
       from the held codes after one count inside the window. The priority is rst_n, restart, bypass
       or override, hold.
       The datasheet is to ask for hold at least 3 updates before the clock stops. The rules are
       written (picoskew control logic, section 7) and case 3 adds to them.
     - Logic bench at tt (design run, 129 of 129 cases): the pin raised 3 updates before a 50 µs
       park, back at 500 MHz, keeps the word bit for bit with cal_fail 0 and \|e\| ≤ 1 from the first
       update after the release; back at 600 MHz it restarts at step 1 and relocks at 1.000 T, and
       at 700 MHz it sets cal_fail. A stop inside a window in hold keeps the word. The same cases
       passed at ss and ff in CI's run of 9775a8b.
   * - L5 = O5
     - As O5.
     - high
     - As O5.
     - As O5.
   * - B1 Retiming window at 600 MHz
     - At ss the kit's sg13g2_dfrbp_1 alone takes 300 to 325 ps and two decode levels about 130 ps
       more, against 317 ps, so a select moves after the edge has entered the line and leaves runts
       at clk90 and at the TDC.
     - high
     - A custom static flop without reset, and at most one gate between a flop and its select (C as
       3 bits into a one-level NOR3, F as 2 binary bits and a 15-bit thermometer sent pre-decoded).
       Since R9 the window starts at the segment's falling output edge and lasts T/2 − D, which is
       T/4 in lock.
     - retime bench, cells with the copy latches: clock_to_q_ps tt 241.8, ss 322.3, ff 176.9;
       settle_ps tt 448.1, ss 620.1, ff 332.1; margin600_ps tt −141.6, ss −394.0, ff +25.9;
       margin400_ps tt +66.9, ss −84.3, ff +355.5; runts tt 2, ss 4, ff 0 (design runs, schematic).
       Before the latches: clock_to_q_ps 239.1, 265.9, 245.0, margin600_ps −116.2, −62.9, +29.9. Line and loop benches: no runt at tt, ss or ff (sign-off
       run, schematic).
   * - B2 Coarse step, TDC step and overlap
     - Δc of two NAND2 against a bare-inverter t_TDC gives Δc/t_TDC of 4.4 to 5.1, and 31 fine codes
       then give an overlap of 1.2 to 1.4 against 2, so step 3 raises cal_fail in 30 to 40 % of
       searches.
     - high
     - The TDC chain is loaded like a coarse stage (chain NAND three times the line's, sense
       amplifier input 0.8 µm), so t_TDC ≈ Δc/2, and 63 fine codes give K = 4Δf/t_TDC of about 0.4
       to 0.6. Δc is measured on the real coarse cell (Design failures 10 and 20). The cost is a
       zero bin of about ±t_TDC/8, which puts the 10 ps stretch at risk at ss.
     - seg bench: df_ps tt 4.54, ss 7.07, ff 2.89; fine_overlap tt 3.08, ss 3.46, ff 2.62; dc_ps tt
       79.5, ss 111.7, ff 58.3 against t_TDC tt 40.8, ss 57.4, ff 30.0 ps from the model bench's TDC
       run, so Δc/t_TDC is 1.94 to 1.95 (sign-off run, schematic). The tdc bench was not run. At tt
       the seven coarse steps are 90.6, 83.5, 73.3, 76.9, 76.5, 77.1 and 77.5 ps (seg, design run of
       the final circuit, schematic), the first two long (Design failures 34).
   * - B3 Short end of the range at ss
     - Both ends of the band need D(0,0) ≤ 335 ps and a span of at least 810 ps at ss, while 24 to
       32 stages with their code margin, minimum path and centred fine code need 750 to 860 ps
       against 417 ps.
     - high
     - Nc = 8, with the code margins counted on the joint code J = C·N_cs + F that the loop walks.
       The shortest path has four stages [R2], and D(0,0) must be at most 190 ps at tt and 270 ps at
       ss [R13], including the supply filter's drop if one is added [B5].
     - seg bench (sign-off run, schematic): d00_ps tt 192.9 (2.9 ps over the 190 ps aim), ss 269.7,
       ff 141.3; margin_short tt 24.6 %, ss 10.6 %, ff 45.7 %; margin_long tt 49.4 %, ss 72.2 %, ff
       18.1 %; lock at 400 MHz tt C 5 F 6, ss C 3 F 1, ff C 7 F 26, at 600 MHz tt C 2 F 11, ss
       C 1 F 3, ff C 4 F 13
   * - B4 = O3
     - The n4 load mismatch counted against static error at ss gives 14 + 3.75 + 5 + 3 ≈ 26 ps
       against 20 ps.
     - high
     - As O3.
     - loop bench, start in lock: static_error_ps 7.9 ps at ss, 400 MHz and 6.8 ps at ss, 600 MHz,
       1.3 to 7.9 ps over tt, ss and ff (sign-off run, schematic)
   * - B5 Supply ripple at ss
     - A NAND line moves 1.8 to 1.9 % per % of supply at slow, 125 °C, so 20 mV pp of ripple gives
       about 20 ps pp at 400 MHz against a limit of 20 ps.
     - medium (at the limit at one corner)
     - The DC sensitivity is measured first. If the unfiltered line misses 15 ps, the segments and
       their registers move to a filtered rail (kit rppd of about 40 Ω and about 400 pF of MOS
       capacitance) with its 50 mV drop carried in D(0,0), and the taps and tapers stay on vdd.
       vdd_line is already a separate port of dll_core.
     - path90 bench (design runs, schematic, vdd_line unfiltered): the 90° edge against the 0° edge
       moves −1.12 ps/mV at tt, 400 MHz, and ripple_pp_ps is 22.5 (tt) and 25.0 ps (ss) at 400 MHz
       and 19.7 ps at ff, against 20 ps. The unfiltered line misses 15 ps, so the filtered rail is
       needed; it is not built (signoff/pending, path90).
   * - Logic supply kick missing from DJ
     - d_cosim carries no current, so the logic's switching never reaches the supply in the DJ run.
     - low (the scope of a figure)
     - The logic has its own supply pin vddd, and the datasheet is to state that DJ excludes it. The
       loop bench feeds the kit buffers between the logic and reg1 from vddd and measures power on
       vdd alone.
     - Built in the loop bench. The datasheet states that DJ excludes the logic's supply.
   * - Mode bits through plain synchronisers
     - A mode change crossing by plain synchronisers can pass through bypass for one update.
     - medium
     - Mode changes cross by handshake. The status, GAIN.g, LOCK_CFG and the restart request already
       cross by handshake (picoskew control logic, section 5).
     - Built: the mode, the OVERRIDE code and the hold request cross together through the
       configuration bus handshake. tb_gl runs the netlist through hold, override, bypass and back
       to track against the RTL.
   * - A parked clock
     - The AC-coupled receiver idles at its trip point and may chatter, and a TSPC divider may flip
       a leaking node into a spurious ck_upd edge.
     - medium
     - rx parks at one level, div8's last stage is static, and the logic is to wait 4 updates after
       a hold release.
     - rx bench at tt, ss and ff: 0 output transitions parked low and parked high (rx_park_toggles).
       div8 bench at tt, ss and ff: 0 spurious edges after 2 µs parked (spurious_edges). Logic bench
       at tt: ck_upd stopped for 2 µs inside a window gives no cal_fail and no restart. The loop
       case with a 50 µs park in hold keeps the word bit for bit (logic bench at tt, design run).
   * - Loop size
     - The first plan's loop needed 3,550 to 4,490 devices.
     - low (area and simulation time)
     - Nc = 8 brings the plan to about 2,600 devices.
     - dll_core counted from the present netlists: 3,468 MOS, 137 cap_cmim and 1 rppd (four segments
       2,712 MOS, of which 648 in their copy latches; tdc 424, the dummy coarse on n4 146, div8 52,
       and 134 in rx, drv0, the taps, the tapers and the enables' kit cells).
   * - K̂f quantised from a ±4 probe
     - A gain taken from a probe of ±4 codes is up to 25 % off.
     - medium (bandwidth)
     - K̂f is the least-squares slope over up to 17 probe codes, and g is chosen so that the
       bandwidth stays at most 4 MHz with K̂f 15 % low.
     - tb_ctrl: K̂f within 15 % in 606 of 606 cold starts (worst 7.7 %). Logic bench at tt, ss and
       ff: worst 6.2 % (ss). No run forces K̂f 15 % low. Model bench, 400 to 600 MHz: bandwidth_mhz
       tt 3.50, ss 3.59, ff 3.48 (sign-off run, schematic)
   * - Search at a middle fine code
     - Found while fixing O2: a search at a middle fine code starts above T at ss, 600 MHz and can
       climb to 2T.
     - high
     - The search runs at F = 0, the shortest delay, and every restart loads C = 0, F = 0.
     - tb_ctrl: the 600 MHz search passes C = 0, which reads late, and stops at C* = 3. Logic bench
       at ss, 600 MHz: lock at C 0, F 20, 0.987 T.
   * - Case 1 TDC reading of the previous code
     - An early load edge of the TDC's output register hands the logic the reading of the code
       before the last, so the coarse search stops a step too far and the gain estimate at C* − 1
       finds no crossing.
     - medium (only where the load edge lands early)
     - The load edges are stated (section 3.1 below), and steps 2 and 3 hold each code for two
       updates and use only the second reading, in the logic and in the model.
     - tb_ctrl: every code in steps 2 and 3 held for two updates (0 violations), and readings one
       more update late still stop the search at C* − 1. Logic bench: RTL and model agree at every
       update of 343 cases.
   * - Case 2 Clock change during hold
     - Locked at 400 MHz and resumed at 600 MHz from the held codes, the line lies beyond 3T/2,
       reads early and walks to 2T, where the lock rule is met with clk90 at 180 degrees.
     - high (lock at two periods)
     - The clock count of the first judged window in lock is stored, and a judged count more than 15
       % away restarts at step 1 (cause 4), in track and before a hold release (section 3.2 below).
     - tb_ctrl: a 25 % step in lock restarts without cal_fail and relocks, and an 8 % step does not
       restart. In hold, a clock back at 600 MHz after a park at 400 MHz restarts at step 1 (logic
       bench at tt, design run).
   * - Case 3 Partly filled clock-watch windows
     - A clock that stops or starts inside a window of 1,024 pclk cycles gives a low count, judged
       out of range, so cal_fail, a restart that outranks hold, and lost held codes or a lost lock
       follow.
     - medium
     - Outside hold only windows that began and ended with the clock running are judged, and in hold
       a count only sets clk_stopped and qualifies the release (section 3.3 below).
     - tb_ctrl: a clock started 5 µs after reset, and one stopped and restarted inside a window,
       give no cal_fail and no restart. Logic bench at tt: a 2 µs stop inside a window gives locked
       low while stopped and high again one window after the return, with no cal_fail. In hold the
       same stop keeps the word with no cal_fail or restart (design run).
   * - R1 Fine node shrinks the high pulse
     - One driver charged up to 460 fF through its pmos and discharged it through its nmos, so a
       segment's fall delay exceeded its rise delay by 18 to 436 ps. The falling 90° edge was 66.8
       ps off (tt, 400 MHz loop run), and at ss, 600 MHz, C = 7 the second segment swallowed the
       high pulse.
     - high
     - The fine load is split evenly over the coarse exit nodes a and b, of opposite polarity, so
       each edge meets one loaded rise and one loaded fall. The exit gates A1 and B1 are equal NAND2
       (Design failures 33 to 35). The project's rows ask for rise − fall ≤ 10 ps at every code
       (rise_fall), ≤ 5 ps at the lock codes (rise_fall_lock) and no runt through four segments at
       600 MHz (line_runts).
     - seg bench: rise_fall_ps tt 3.6, ss 5.2, ff 4.0; rise_fall_lock_ps tt 2.0, ss 4.3, ff 1.8
       (sign-off run, schematic). Line bench, 600 MHz: runts 0 at tt, ss and ff (sign-off run,
       schematic).
   * - R2 Shortest path too slow at ss
     - D(0,0) = 397 ps at ss against 417 ps for 600 MHz gives margin_short 1.6 %, and the drawn fine
       cell will add wire capacitance to its nodes.
     - high (range_short)
     - Four stages at C = 0 (the entry NAND E1 on the node, A1, B1 and drv) and no input buffer,
       with D(0,0) at most 190 ps at tt [R13]. With the drawn fine cell extracted, D(0,0) is 325.0 ps
       at tt and 461.2 ps at ss (seg bench design runs), and range_short fails at ss; the benches
       keep the schematic (signoff/pending, fine_extracted).
     - seg bench (sign-off run, schematic): d00_ps tt 192.9 (2.9 ps over the 190 ps aim), ss 269.7,
       ff 141.3; span_ps tt 841.6, ss 1,226, ff 589.9; margin_short tt 24.6 %, ss 10.6 %, ff 45.7 %;
       margin_long tt 49.4 %, ss 72.2 %, ff 18.1 %
   * - R3 Lock run longer than a corner's check
     - A transistor lock run takes 45 to 80 minutes. Six loop runs on eight cores took 80 minutes of
       CI and four gave no figure, and on a 2-core machine CI passes its 120-minute limit.
     - medium (no figure lands)
     - The loop bench follows the two-run scheme, a settling run on a line model fitted to the
       bench's own block runs, then three short starts of the whole core on transistors, each figure
       naming its run. The full lock run at tt stays a make target (loop-full), not run with the
       present circuits (pending under ``loop_full``). CI is held to 45 minutes on 8 cores [R12].
     - loop bench at tt, ss and ff, 400 and 600 MHz: locked = 1 in all six (sign-off run, 8 cores,
       schematic). CI on a clean clone took 47.1 minutes wall and 337 core-minutes on 8 cores, over
       the 45 minutes and 300 core-minutes it is held to (pending under ``ci_budget``).
   * - R4 Co-simulation messages
     - ngspice rejects a time point after the Icarus shim has advanced and the shim prints "time
       reversal". Every run with such a line failed, and whether a word was wrong was never checked.
     - medium
     - The reversals are counted as a figure, and every run's recorded readings are replayed through
       the RTL in Icarus alone, where a word that differs bit for bit fails the run (Design failures
       25). The replay's own test alters one word of a recorded run, which must fail.
     - loop bench at tt, ss and ff, 400 and 600 MHz: cosim_reversals 141 to 1,786 a run, all in the
       settling runs; settle, hold, off and handover_replay_differ 0 in every run (sign-off run,
       schematic). make unit: tests/test_replay.py
   * - R5 Enable inverter unseen by the retime bench
     - The retime bench held the load enable at 1, so the 0.5/0.3 µm inverter on 40 gates (about 400
       ps) that left reg1's hold gate on at the capture edge went unseen, and reg1 kept its old word
       (tt, 600 MHz loop run).
     - high
     - The enable inverter is 4/2 µm with its route estimated, the enable flop is sg13g2_dfrbp_2,
       and the enable is taken twice so that it moves a whole period ahead of the capture edge
       (Design failures 24). The retime bench pulses en as dll_core does.
     - retime bench, 600 MHz, enable run: every enabled load taken and none spurious at tt, ss and
       ff, en_setup_ps tt 1,301, ss 1,151, ff 1,406, en_hold_ps tt 226.7, ss 314.6, ff 167.5
       (design runs, cells with the copy latches, schematic). With en1 taken on n1 rising, reg1 missed 4 of 4
       enabled loads at ss (en_setup_ps 182.3).
   * - R6 The O1 run tested the wrong thing
     - Every flop at 1 is C = 7, F = 63 in all four segments, a line of about 2.3 T at 600 MHz that
       tracking alone walks only to 2T or 3T, so "it locks" could neither pass nor fail O1.
     - medium (a test that can't decide)
     - O1 is to be shown by short transistor runs from every flop at 1 and at 0 with the logic
       sending its reset word, in which every register must hold it within a few updates and n1 to
       n4 must toggle every cycle. Search and lock from there belong to the model and logic benches.
       The runs are the loop bench's ``--o1`` mode (make loop-o1), outside CI for its time.
     - loop bench ``--o1``, 600 MHz: from every flop at 1 and from every flop at 0, at tt, ss and ff, no register sample off the
       reset word (0 of 8 each), and n1 to n4 missed no rising edge and showed no runt from cycle 13 on (design run, schematic)
   * - R7 Retiming judged at a code the loop doesn't visit
     - At ss, 600 MHz the bench loaded the tt lock code (C = 1, F = 16), where D = 614 ps, and
       reported −300 ps of margin and 2 runts, where the ss lock code near C = 0 leaves T/4.
     - medium (a false result hides the real margin)
     - The retime bench takes each corner's own lock codes for 400 and 600 MHz, and the longest code
       that tracking reaches near them, from a short line run, and judges the window there.
     - retime bench at each corner's own codes (lock, then 8 codes above it), cells with the copy
       latches: tt, lock C 0 F 49 (600 MHz) and C 3 F 37 (400 MHz), margin600_ps −141.6,
       margin400_ps +66.9, runts 2; ss, lock C 0 F 21 and C 0 F 50, margin600_ps −394.0,
       margin400_ps −84.3, runts 4; ff, lock C 2 F 50 and C 6 F 46, margin600_ps +25.9,
       margin400_ps +355.5, runts 0; loads_missed 0 and loads_spurious 0 everywhere (design runs,
       schematic)
   * - R8 Typed gains and start words
     - K̂f, N̂cs and the lock words were typed from old seg and tdc runs, so any change of a block
       left them stale.
     - medium
     - The loop bench derives them from its own block runs at the corner. Its transistor runs still
       use the tracking filter with these presets, and the sequencer's own estimate is checked
       against the model in the logic bench only.
     - loop bench block runs at 400 and 600 MHz (sign-off run, schematic): k tt 0.445 and 0.444, ss
       0.492, ff 0.386; ncs tt 16.9 and 20.4, ss 18.1, ff 19.6 and 18.3; fit_lock tt C 3 F 40 and
       C 0 F 49, ss C 0 F 50 and C 0 F 21, ff C 6 F 46 and C 2 F 50, each inside the tracking region
   * - R9 Code change while the selected path conducts
     - With the entry NANDs on the node and the registers loading on the rising output edge, C from
       3 to 4 at tt, 600 MHz lets a4 fall between sel4 falling and sel5 rising, and a low pulse of
       about 125 ps (180 ps at ss) reaches n_k inside the high phase, a runt at clk90 while locked.
     - high
     - Each register loads on its segment's falling output edge, from drv's ck branch, and reg1's
       enable is taken twice on n1's falling edge. The window stays T/4 in lock.
     - retime bench, cells with the copy latches: runts tt 2, ss 4, ff 0; pulse_shortfall_ps tt
       68.3, ss 87.9, ff 16.1; handovers_judged tt 4, ss 2, ff 7 (design runs, schematic). Loop bench: no runt in any start at tt, ss and
       ff, 400 and 600 MHz (sign-off run, schematic).
   * - R10 Transistor starts that switch no code
     - In lock nothing moves, and a start a few codes off moves acc by 9/16 of a code at tt, so F
       may not change. A correct loop then fails the sign check, a check on acc passes a reg1 that
       ignores its enable, and no coarse step or hand-over is switched on transistors.
     - medium (a test that can't decide)
     - An off-lock start 4 t_TDC away (3.5 at least), judged on the outputs of reg1 to reg4, and a
       third start at F = 56 with the line 2 t_TDC early (F = 7 and late near C = 0) that must hand
       over in one load.
     - loop bench at tt, ss and ff, 400 and 600 MHz: off_sign_errors 0 in every run,
       off_register_errors 0,
       handover_loads_to_next_coarse 1 in every run (sign-off run, schematic)
   * - R11 Falling 90° edge up to 28 ps off
     - The falling edge carries the rising error (16 ps tt, 18 ps ss) plus segment 1's fall − rise,
       so 10 ps of that gives 26 to 28 ps against 20 ps. drv's gate on b against B1's on a is about
       12 fF, 5 ps at tt and 11 ps at ss.
     - high
     - a and b carry equal fixed loads (a dummy inverter input on a matches drv's ck input on b),
       with rise − fall ≤ 5 ps at each corner's lock codes and ≤ 10 ps at every code.
     - seg bench: rise_fall_ps tt 3.6, ss 5.2, ff 4.0; rise_fall_lock_ps tt 2.0, ss 4.3, ff 1.8
       (sign-off run, schematic). Loop bench, start in lock: static_error_fall_ps tt 3.9 and 6.5, ss
       0.2 and 0.4, ff 8.0 and 2.0 at 400 and 600 MHz (sign-off run, schematic).
   * - R12 CI budget short by half
     - At 2.5 CPU-minutes per 20 ns the transistor starts, settling runs, agree, the seg sweep and
       the block fits come to about 215 core-minutes against 200, before mismatch, path90, noise,
       the logic, the flow and the fault reruns.
     - medium (CI can't finish)
     - CI is held to 300 core-minutes and 45 minutes on 8 cores, with each bench's measured minutes
       in a table. Every transistor run is limited by a count of cycles and the seg sweep is kept to
       its codes. A 2-core machine would not finish CI within its 120 minutes, which stays a known
       risk.
     - CI on a clean clone: 47.1 minutes wall and 337 core-minutes on 8 cores, over both limits
       (pending under ``ci_budget``), with runs of 28 to 37 minutes wall (loop, about 41
       core-minutes each, the total less the other benches' counts), 14 to 17 (seg), 16 to 18
       (line), 4 (model) and under 1 (logic). core_minutes: seg tt 14.9, ss 13.2, ff 15.3; line tt
       10.6, ss 8.4, ff 13.2 (sign-off run, schematic). The copy latches, 648 more MOS in every
       transistor line run, and the TDC's zero-bin sweep added most of the 96 core-minutes since
       the run before (241).
   * - R13 No room at ss for extraction
     - With 800 ps of range at tt, D(0,0) = 290 ps at ss leaves margin_short 10.9 %, about 10 ps of
       room, and a and b, two of the four stages of D(0,0), are the nodes that the drawn fine cell
       extracts (about 0.9 ps per fF at ss).
     - medium
     - D(0,0) at most 190 ps at tt and 270 ps at ss on the schematic, with the wire loads of a and b
       estimated from the planned floorplan at 7 fF each (35 µm of route). The drawn cell
       extracts about 62 fF on each, and margin_short at ss falls to −3.90 % (seg bench design run,
       extracted); pending under ``fine_extracted``.
     - seg bench at ss: d00_ps 269.7, margin_short 10.6 % (sign-off run, schematic)
   * - S1 The coarse select settles after the next edge enters
     - Loaded on the segment's falling output edge, the register had T/2 − D (T/4 in lock) for
       drv's clock branch, a 226 to 322 ps flop, qb's inverter and a NOR3 with three series pmos:
       margin600_ps −141.6 (tt) and −394.0 (ss), 2 and 4 runts (retime bench, copy-latch cells).
     - high
     - One word bus and a walking enable (S3); the coarse bits' flops (cells/cflop.sch) drive a
       NAND3 and an inverter from q and qb, with no series pmos stack. Clocked from a tap on the
       output node, the path missed by 140.3 ps (tt) and 292.3 ps (ss), so the register now loads
       on the segment's falling input edge, clocked from the input node's first tap: while the
       input is low every entry NAND is high whatever the select, and the selects get T/2. This
       departs from the specification's statement that each register is clocked by its own
       segment's output edge, and is written down as such (picoskew blocks, Retiming). The retime
       bench joins the sign-off with rows retime_margin (≥ 0) and retime_runts (0).
     - retime bench, design runs (schematic, commit e37aab1): margin_ps 232.9 (tt), 23.3 (ss),
       399.9 (ff); runts 0, 0, 0; no load missed or spurious. At ss the path from the input's fall
       to the last select is 784.5 ps of the 833 ps half period. Output-edge attempt: retime_a1
       runs, margin_ps −140.3, −292.3, +28.6
   * - S2 Nothing measures what a hand-over does to clk90
     - With one N̂cs for every coarse step, a hand-over moves segment 1 by Δc_k − N̂cs·Δf, and a
       late select can delay the first edge after the load; neither was measured.
     - medium
     - The loop's off-lock start prints handover_glitch_ps (≤ 5 ps) and the model bench
       handover_step_ps (≤ 10 ps), rows of the project's own.
     - Pending (handover_step, handover_glitch). model bench, design runs: handover_step_ps 21.0
       (tt), 39.7 (ss), 17.9 (ff), from the long first coarse step and one N̂cs for every step
       (design failures 47). loop bench, CI's sign-off run (present cells): handover_glitch_ps
       20.3 and 36.6 (tt, 400 and 600 MHz), 52.8 and 59.1 (ss), 41.4 and 11.5 (ff), every one on
       the falling clk90 edge; the rising edge lies within 1.1 ps. Attempts 2 and 3 on
       handover_step (doc/attempts, numpy study on the model bench's block tables): the best
       single N̂cs leaves 11.8, 16.2 and 9.5 ps, an N̂cs for each coarse step 7.8, 11.7 and 5.3 ps,
       and the best whole N̂cs at every step 4.6, 4.7 and 3.7 ps; at ss the rising and falling
       coarse steps differ by up to a code, so the row needs the circuit's coarse steps even on
       both edges
   * - S3 The copy latches cost a fifth of every transistor run
     - 648 of 3,468 MOS were lock-up latches passing each register's word to the next, loading the
       register clock (clock-to-q 322 ps at ss against 266 ps).
     - low
     - The four registers load from one word bus, each with its own enable; en(k) is en(k − 1)
       through one lock-up latch, retimed in segment k, so the word walks a segment a period.
     - dll_core: 3,020 MOS, 137 cap_cmim, 1 rppd (counted from the netlists); retime bench as for
       S1
   * - S4 DJ and static error are not measured in lock
     - The start in lock began at the settled word of the fitted line; at ff, 400 MHz the
       transistor line was 59 ps longer, the first reading was +2 and the word moved inside the
       window, so 10.45 ps was a correction, not DJ.
     - high
     - The start in lock takes the word whose n4 − n0, in a block run of the four chained
       segments, lies nearest the run's own zero-bin centre, and is judged over whole update
       periods after its last register change: any nonzero reading or register change fails it.
       The function that takes the hold figures has tests with unequal rise and fall offsets and a
       word change inside and outside the window.
     - loop bench, CI's sign-off run of c8519fe: judged in lock at four runs; at tt 600 MHz one +1
       reading moved the word and at ff 400 MHz the window read −1 twice. Where the start in lock
       is not in lock, it now runs once more (hold_b) from a word corrected by its own transistor
       readings (design failures 52). CI's sign-off run of 77ca498 at every corner and both
       clocks: in lock at all six, hold_b at tt 600 MHz (C 0, F 49) and ff 400 MHz (C 6, F 44),
       DJ 0.35 to 2.06 ps pp rising
   * - S5 The logic bench runs against a committed cache of old block runs
     - model/params held block tables written before the copy latches and the TDC trim.
     - medium
     - The logic bench makes its own block runs at each corner and closes its loops around that
       corner's model; model/params is gone, and the locked row logic_bench holds at every
       corner.
     - logic bench, design runs: failures 0 in 121 (tt), 120 (ss) and 121 (ff) cases,
       reset_unknown_outputs 0
   * - S6 The path from the TDC reading to the word is ten times its window
     - tdc through the ones count, a 14-by-8 divide, two saturating adds and the decode took
       26.1 ns at slow against one ckr period (Yosys and OpenSTA on the kit's cells).
     - high
     - The reading is registered at the update edge and applied at the next (two updates of
       delay); the divide became a multiply by g/K̂f formed once in step 3 by a sequential
       divider; search and crossing codes are held three updates and probe codes two; the model
       follows.
     - make rtl-test 3,354 passed; Yosys 4,484 cells, 549 flops, no latch (4,779 cells and 609 flops
       with the clock gates and the measured N̂cs, RTL as at 5037a23). The timing of the
       routed logic: setup slack 0.031 ns and hold slack 0.058 ns at the slow and fast corners with a
       5 % derate (flow bench design run flow_main)
   * - S7 COUNTS counts a lock or a loss that never happened
     - rst_n alone (presetn high) moved COUNTS from 1 to 2.
     - medium
     - Lock and loss events cross to pclk through the request synchroniser, which acts on a rising
       request only.
     - tb_ctrl: rst_n alone leaves COUNTS unchanged (make rtl-test)
   * - S8 Rules of the specification can be broken without a test failing
     - A zero reading at F < 8 or F > 55 making a hand-over, changed gain-window or crossing
       limits, loss allowed only after lock, the status handshake replaced by a direct assignment
       and rst_n never applied alone all passed 3,321 tests.
     - medium
     - A directed case in tb_ctrl for each; each was run against a copy of the RTL with the slip put
       in and failed there. The planted logic fault (loss_only_after_lock) is one of them.
     - make rtl-test (tb_ctrl 3,194 passed). The fault, run on a patched copy through the logic
       bench, gave failures = 1 at tt, ss and ff (design runs); the sign-off's faults check runs it
       in CI
   * - S9 The loop's figures rest on looser settings and loose checks than stated
     - The loop decks set reltol 2e-3; the count check passed a reading of 2 at 1.1 steps; the
       falling-edge test repeated the rising one.
     - medium
     - Each reading is held to half a step about the run's own zero-bin centre; tests at ±2 against
       ±1 step and a swapped-edge test; the loop's solver options are printed with its figures.
     - Start in lock at tt, 600 MHz, from one word at reltol 2e-3 and 1e-4 (reltol_tt600_c, copy-
       latch cells): static error +1.00 ps rising and +1.15 ps falling, DJ +0.23 ps, segments
       +0.5 to +0.8 ps. The falling figure moves by more than 1 ps, so the setting stays open
       (pending under loop_reltol)
   * - S10 CI can't hold what is still to be built
     - 337 core-minutes and 47 minutes already, with agree, mismatch, path90, noise, the flow and
       four fault reruns still to come: about 600 core-minutes.
     - medium (CI can't finish)
     - A budget for each bench (385 core-minutes and 55 minutes on 8 cores in all); agree by the
       two-run scheme; the seg sweep kept to the codes its rows read, with the full sweep a make
       target; block runs near the clock's lock; faults on benches under 5 core-minutes a corner.
     - Pending under ci_budget with each bench's cost (README, section CI). CI's run of 77ca498:
       66.5 minutes wall; the agree bench 24.1 to 33.8 core-minutes a corner against 15, and the
       circuit fault on the model bench at about 9 a corner against 5
   * - S11 The retiming budget can't be met as split
     - At ss the path was 183 + 226 + 275 ps against 80 + 160 + 60 ps, and a stronger clock branch
       on drv cost 6 ps of D(0,0).
     - medium
     - drv's clock branch is gone; the register clock comes from a tap that every node already
       carries. Measured at ss from the input's fall, the terms are still over their split, and the
       window they must fit is T/2 (S1).
     - retime bench, design run at ss: register clock 397.7 ps, clock-to-q 253.7 ps, select
       167.0 ps; seg bench, design runs: D(0,0) 187.2 ps (tt) and 261.6 ps (ss)
   * - S12 Two updates of delay at g = 1/4 break the bandwidth row
     - 5.48 MHz at 600 MHz with K̂f exact, 7.46 MHz with K̂f 15 % low.
     - high
     - g = 1/8 by default, and the model's transfer G·z⁻²/(1 − z⁻¹ + G·z⁻²).
     - model bench, design runs: bandwidth_mhz 1.91 (tt), 1.96 (ss), 1.85 (ff)
   * - S13 The loop's line in CI's table was priced below its cycles
     - With two updates of delay a correction reaches reg4 about 2.7 updates after its reading.
     - medium
     - The start in lock from the chained segments' word (26 cycles, rerun once from its own
       readings where it is not in lock) and one off-lock start through a hand-over (31 cycles, so
       that both corrections from the start word reach reg4).
     - loop bench, CI's sign-off run of c8519fe: 43.7 to 63.7 core-minutes a run, 311.5 for six,
       against 160. Shorter block runs (17 line codes, 16 TDC delays, 8 chain codes) and a settling
       run stopped by its lock rule, against the off-lock start's 7 more cycles and the start in
       lock's rerun: 30.4 to 57.4 core-minutes a run, 235.5 for six (CI's run of
       77ca498; pending under ci_budget)
   * - S14 agree by the two-run scheme could not fail on a fault in the line
     - The settling run's line is fitted to the same block runs as the model's.
     - medium
     - The whole-core start at the step measures n4 − n0 for each word change over at least two
       corrections against the fitted line, and fails where the line moves otherwise.
     - agree bench in the sign-off (CI's run of 77ca498, schematic, present cells): settling_error_pct 10
       (tt), 0 (ss), 15.4 % (ff); in the whole-core start 4 readings with the right count, the
       first two corrections of the right sign, and two word changes moving n4 − n0 by −42.9 and
       −17.1 ps against the fit's −36.1 and −18.1 ps at tt. The time-step stop of its first run
       did not recur on the present cells; lost n0 edges in the co-simulation were mended with a
       PWL n0 (design failures 51)
   * - S15 The lock-time budget still assumed one update of delay
     - 135 updates (2.70 µs) at ff, 400 MHz, 149 with a line 8 to 10 % faster.
     - medium
     - Probe codes are held two updates, search and crossing codes three.
     - model bench, design runs: lock_time_us 2.32 (tt), 2.14 (ss), 2.58 (ff)
   * - S16 The logic's power is fourteen times its row
     - 6.76 mW at slow with the tool's default activity, against logic_power ≤ 0.5 mW.
     - high (logic_power)
     - The row is judged with the logic bench's activity in lock (a VCD of picoskew_ctrl written by
       the flow bench's own lock run), and the calibration registers, the crossings' holding and
       destination registers, the configuration, COUNTS and the clock watch's judged counts sit
       behind the kit's clock gate (8 gates, 410 of 593 flops at the time). Every counter and sum
       was checked against its range and none was narrowed.
     - flow bench (design runs, typical, 75 MHz, lock activity): 6.35 mW before the gates and
       3.81 mW with them (flow_main), against 0.5 mW; most of it is the clock trees and the
       registers still clocked every cycle. Pending (logic_power)
   * - T1 A hand-over throws the falling clk90 edge outside its old and new delays
     - The fine bits load with the coarse bits on the segment's falling input edge, so the falling
       edge in flight meets the new fine load with the old coarse path. A tracking step is safe,
       but at a hand-over the fine code moves against the coarse code by a whole coarse step.
     - high (handover_glitch at every corner and clock)
     - The coarse bits keep the input's falling edge, and the fine bits load on the segment's own
       falling output edge and reach their switches before the next rising edge reaches a
       (T/4 + D(in→a), about 600 ps at ss, 600 MHz). Not built: the segment's two-clock register is
       still to come, with T11 to T13, T16 and T17.
     - loop bench, off-lock start, CI's run of 77ca498: handover_glitch_ps 20.3, 36.6, 52.8, 59.1,
       41.4 and 11.5 ps at tt, ss and ff, 400 and 600 MHz, all on the falling edge, the rising edge
       within 1.1 ps (CI's run of 7fbc2c9: 22.8 to 54.1 ps). Glitch bench, design runs: 40.4 / 15.4
       (tt), 29.9 / 27.6 (ss) and 50.1 / 17.1 ps (ff) at 400 / 600 MHz. Three attempts are recorded
       (handover_glitch: attempts). Pending (handover_glitch). The fix is to be covered by
       handover_glitch at every corner and clock, the retime bench's margin for each half and the
       glitch bench at each corner
   * - T2 The drawn fine cell breaks the range row that the specification judges with it
     - With the extracted cell D(0,0) is 461.2 ps at ss and margin_short −3.90 % against 10 %. The
       cell is a 400 µm strip whose length the register row sets, so a and b run its length on
       TopMetal1 and every off unit hangs a floating plate on them: about 62 fF of wiring a node
       against the 7 fF estimated, about 3.6 ps a fF on both nodes at ss.
     - high (range_short at ss)
     - a and b become the short nets: the units in a compact array with the register beside it,
       at most 10 fF of wiring a node (T15), and the schematic's wire estimates taken from fine_ab.
       Not built: the fine cell drawn again and the range budget are still to come, with T15.
     - seg bench, extracted cell (layout of 395238f), design runs seg_tt_ext, seg_ss_ext and
       seg_ff_ext: margin_short 11.41, −3.90 and 30.03 %; the schematic gave 25.19, 11.34 and
       46.25 % (CI's run of 77ca498). The benches keep the schematic until the row is mended
       (pending under fine_extracted; range_short: attempts). To be covered by the seg bench on the
       fine cell's layout (range_short, range_long, fine_overlap)
   * - T3 The first segment misses its matching row
     - seg1 − line/4 has a mean − 3σ of −18.24 ps at tt (σ 5.21 ps, 20 samples) against −15 ps.
       σ comes mostly from the coarse cell's minimum-length devices, and −2.9 to −3.9 ps is
       systematic, because rx drives drv0 with a sharper edge than a segment's exit node.
     - high (seg1_mismatch at tt)
     - n0 driven through the same kind of stage that drives a segment's output, and σ of a segment
       at most 4.3 ps by the sizes on the minimum path, with the speed kept within the range budget
       (T15). Not built: matching is still to come, with T4 and T8.
     - mismatch bench, design runs mm_tt (20 samples), mm_ss and mm_ff (10 each): −18.24 … 13.03,
       −17.80 … 16.07 and −15.33 … 8.56 ps; mismatch_nominal −3.89, −3.02 and −2.94 ps (nom_tt,
       nom_ss, nom_ff). Three attempts are recorded (seg1_mismatch: attempts). Pending
       (seg1_mismatch). To be covered by the mismatch bench (20 samples at tt in CI, ss and ff as
       recorded runs) and mismatch_nominal within ±1 ps
   * - T4 Supply ripple moves the 90° edge past its row at 400 MHz
     - The line moves about 2 % per % of supply, so 20 mV pp of ripple moves the 90° edge by more
       than 20 ps at tt and ss, 400 MHz. A filter that met the row in design runs was taken out,
       because the loop and seg benches were never run with it.
     - high (ripple at tt and ss)
     - The filtered rail, or a line less sensitive to its supply, in the design, its drop counted in
       the range budget, and every bench run on it. Not built: the rail is still to come, with T3
       and T8.
     - path90 bench, design runs of 46524dc: 22.5 and 25.0 ps at tt and ss, 400 MHz, against 20 ps
       (CI's run of 7fbc2c9: 22.26 and 24.63 ps); the filter of 10.2 Ω and 1.62 nF gave 15.28 and
       16.29 ps (ripple: attempts, attempt 1). Pending (ripple). To be covered by path90 at every
       corner and both clocks and the range rows on the same rail
   * - T5 The logic draws nearly its whole IP's power budget
     - 3.81 mW in lock at tt with the lock run's activity against 0.5 mW, with 190 registers taking
       every clock edge, so the IP would draw about 7.2 mW at tt, 600 MHz against the 4 mW of the
       loop's row.
     - high (logic_power)
     - Only the tracking filter and the lock counter clocked every update, everything else behind
       the kit's clock gate, the register decode and configuration clocked only by bus access
       (T14), the clock watch duty-cycled, and small clock trees with the word's output delay met
       by timing. Not built: the logic's power is still to come, with T9 and T14.
     - flow bench, design run flow_main: 3.81 mW (CI's run of 7fbc2c9: 3.808 mW); clock trees of
       sg13g2_buf_4 gave 2.83 mW with setup slack −0.203 ns at the word output (logic_power:
       attempts, attempt 3). Pending (logic_power). To be covered by logic_power and the
       datasheet's total at tt, 600 MHz
   * - T6 CI ran to the edge of its time limit
     - CI's run of 9775a8b took 119.5 of its 120 minutes on 8 cores, about 800 core-minutes, the
       flow alone 38 minutes wall. The extracted cell in every bench, or one more bench, would
       fail the landing.
     - medium (CI can't finish)
     - A CI table by bench of 285 core-minutes on the schematic and 360 with the extracted fine
       cell, about 60 and 77 % of a clean clone of 6efc183 (about 470 core-minutes, 67 minutes
       wall), with every row's corners, clocks and samples kept and the cuts made in what each run
       simulates. Every bench prints its wall minutes and core-minutes. This round's CI cut is
       still to come.
     - Cuts recorded so far: the loop's starts at vntol 1 mV (doc/loop_reltol.md), the agree
       bench's TDC block run on the loop's zero-bin sweep and the noise bench's line run at one
       period a code. Pending (ci_budget). To be covered by CI's printed core-minutes by bench
       (`python3 benches/cost.py table build/signoff`) against the table
   * - T7 The loop's fitted line is shorter than the transistor line
     - The chain of four segments runs 22 to 56 ps longer than four times the block run's fit,
       because the block run does not load the segment as the core does. Every loop run needs a
       chain run, and two of six needed a second start in lock.
     - medium (CI's cost; a start in lock that misses its window)
     - The block run drives and loads the segment as dll_core does (register clocks, enable latch,
       next input, both taps, vdd_line) until the fit predicts the chain within a fine code. Not
       built: the block run that predicts the line is still to come.
     - loop bench, CI's run of 77ca498: chain less fitted line +22 to +56 ps; hold_b ran at tt,
       600 MHz and ff, 400 MHz and was in lock (design failures 52). To be covered by the loop
       bench's printed chain less fitted line
   * - T8 One N̂cs can't serve uneven coarse steps
     - The first coarse step is 92.4 ps against 74 to 77 ps for the others at tt, and the rising
       and falling steps differ by up to a code at ss, so a hand-over with one N̂cs moves clk90 by
       up to 40 ps.
     - high (handover_step at every corner)
     - Every coarse step within 5 % of the others on both edges, without loading the C = 0 path
       (T15). Not built: even coarse steps are still to come, with T3 and T4.
     - model bench, CI's run of 77ca498: handover_step 20.8, 39.7 and 18.1 ps at tt, ss and ff
       against 10 ps; an N̂cs for each step at its best whole value leaves 4.5, 4.7 and 3.7 ps
       (handover_step: attempts). Pending (handover_step). To be covered by handover_step and the
       seg bench's printed steps
   * - T9 An untraced TDC register bit and an unmeasured clock-to-q
     - A tdc deck that turned every register bit from 1 to 0 at ss saw one stay high, and the
       flow's constraints take the register's clock-to-q as 0.30 ns, which no bench has measured.
     - medium (a test that can't decide; the flow's input delay unverified)
     - Trace the bit to the circuit, the saff or the stimulus, and measure the clock-to-q at ss
       for the constraints. Not built: the TDC register's clock-to-q is still to come, with T5 and
       T14.
     - tdc deck of c534a73 at ss (ngspice directly): 7 bits fell and one stayed high, so no
       clock-to-q was printed (design failures 69); the saffs' clock-to-q there is 211.3 and
       212.2 ps. Pending (flow). To be covered by the tdc bench's register errors and its printed
       clock-to-q
   * - T10 Short pulses at the crossings
     - The retime bench counted 2 and 3 pulses short of T/2 by up to 58.7 and 98.4 ps at ss_cold
       and ff_hot in its 400 MHz walk, not traced to a load. A falling edge that meets a hand-over
       (T1) would give such pulses.
     - medium (crossing corners only)
     - Rerun after T1 and trace what remains. Not done: the crossings rerun is still to come.
     - make crossings, retime bench (doc/crossings.md, section 4): margins 193.4 and 290.8 ps, 0
       runts at the sign-off corners. Pending (crossings). To be covered by make crossings, recorded
   * - T11 Fine units switched off while their node is high still load its next fall
     - In the window after the falling edge has left b, a is low and b high. A unit on b turned off
       then keeps its plate at 0 V, so at b's next fall the plate is pulled about 1.1 V below
       ground and the off switch conducts about 6.5 fC for that edge.
     - high (handover_glitch once T1 is built)
     - A unit switches only while its node sits at the rail its switch ties the plate to: in that
       window b's units are pmos-switched to vdd and a's nmos-switched to vss (or the units made
       insensitive to the instant), with a and b still equal in on and off load. Not built: part of
       the segment's two-clock register, still to come.
     - glitch bench with the fine flops on a later clock (handover_glitch: attempts, attempts 2 and
       3, ss): the next rising edge 6.1 to 17.5 ps outside its interval. To be covered by the
       glitch bench with both edges within 5 ps at each corner's in-lock hand-over codes, up and
       down, before the register is drawn
   * - T12 One enable loads the fine half a passage before the coarse half
     - tt, 600 MHz, in lock: the enable rises 470 ps after n0 falls and falls just after n0's next
       fall, so a fine clock from n1's fall (701 ps after n0's) finds it high on the passage before
       the coarse load. The rising edge then passes seg1 as C 0, F 36 after a hand-over from C 0,
       F 56 to C 1, F 36, about 90 ps short, and seg2 to seg4 repeat it.
     - high (a hand-over breaks the line's delay for a passage)
     - Each half has the enable of its own passage: the coarse half loads at the input's fall of
       passage k and the fine half at the output's fall of the same passage. Not built: part of
       the segment's two-clock register, still to come.
     - None yet. To be covered by the retime bench's enable run loading a hand-over word and
       checking that both halves moved on one passage
   * - T13 A fine clock on the first tap makes clk90's tap heavier than clk0's
     - t1a drives the clk90 taper and seg2's coarse clock. A fine clock for seg1 on it adds about
       6 fF that t0a lacks, and a 0.6/0.3 µm tap took 95 ps at ss for about 10 fF, so clk90 would
       move 30 to 40 ps late at ss on both edges, which the TDC (reading n0 and n4 through other
       taps) never sees.
     - high (static_error at ss)
     - Each fine half clocked from its output node's second tap (t1b to t4b), so the first taps
       keep one register clock each. Not built: part of the segment's two-clock register, still to
       come.
     - None yet. To be covered by the loop bench printing the loads on the clk0, clk90, ref and
       chain taps, and static_error at every corner
   * - T14 Clocking the APB side only while psel is high loses events
     - Locked at 500 MHz with no APB traffic, the clock stops for 50 µs outside hold. The clock
       watch's no-count pulse finds no pclk edge at cal_fail's flop or the restart request, so
       cal_fail stays 0 and locked stays 1 through the stop, and the first STATUS reads after reset
       return stale values. The present logic gates only writes and events, so the case concerns
       T5's fix.
     - high (cal_fail and locked wrong through a clock stop)
     - A free-running pclk branch for the crossings' pclk ends, the status and event flops and the
       clock watch's activity detector; only the register decode and the configuration registers
       are gated. Not built: the gated bus clock is still to come, with T5 and T9.
     - None yet. To be covered by a logic bench case that holds psel low for 100 µs across a clock
       stop and checks cal_fail set, locked low within 1 µs and the first STATUS read
   * - T15 The short-end budget leaves under 10 % at ss
     - margin_short scales with 417 ps − D(0,0), so 11.3 % at 261.6 ps puts 10 % at 280 ps. 20 fF
       of wiring adds 47 ps, the rail's drop about 8 ps at 600 MHz, larger exit devices for matching
       about 30 ps and loading the C = 0 path like the others about 20 ps: about 365 ps and 4 %.
     - high (range_short at ss)
     - The margin itself is budgeted: at least 11 % at ss with the extracted cell and every term
       listed (D(0,0) at most about 275 ps), wiring at most 10 fF a node, the coarse steps evened
       without loading the C = 0 path, and the exit devices sized for matching and range together,
       the seg bench at ss run with all of it before the cell is drawn. Not built: the fine cell
       drawn again and the range budget are still to come, with T2.
     - seg bench (CI's run of 77ca498): D(0,0) 261.6 ps and margin_short 11.34 % at ss on the
       schematic; −3.90 % with the extracted cell (seg_ss_ext). To be covered by range_short at ss
       with every term of the budget in the run
   * - T16 div8's first node floats while the clock is parked high
     - With ck parked high and t0 low, node x0 is driven by nothing and leaks up. At sf, 125 °C,
       1.14 V it reaches 0.50 V, y0 collapses and the count moves, so ck_upd rises while the clock
       is stopped; at tt and ff, 125 °C the margin is 83 mV on minimum devices. The div8 bench parks
       once, from its operating point's count, so it sees at most one parked count.
     - medium (a skew corner and hot parks)
     - Hold x while its stage's clock is high (a weak nmos to vss gated by that clock, or a
       keeper), and park the divider at each of its 8 counts at tt and ff, 125 °C, and at the
       kit's sf and fs skews. Not built: still to come with the segment's two-clock register.
     - div8 bench, design runs with keepers on the TSPC stages (design failures 48): no count error
       or spurious edge after a 2 µs park at tt, ss and ff, from one parked count. To be covered by
       the div8 bench parked at each count at the corners above
   * - T17 The word reaches reg1 after reg1 loads
     - ss, 600 MHz: ckr's edge 0 comes 505 ps after n0 rises and reg1's clock 398 ps after n0
       falls, so reg1 loads 2,393 ps after ckr's edge 0, not the 1.5 T = 2,500 ps that the
       constraints assume. The word may arrive until 2,537 ps, 144 ps after reg1's clock, with no
       setup counted, and no bench shows it: the retime bench moves the word 0.3 ns after n0 rises
       and the loop's co-simulation has no logic delay.
     - high (reg1 may take a mixed word at ss, 600 MHz)
     - The word's output delay from the measured schedule (1.5 T less the longest ckr path, plus
       the shortest register clock, less the register's setup), div8's delay taken at its output,
       the flow closed again on it, and the retime bench's enable run moving the word at the
       latest time the constraints allow; failing that, the schedule moves (ck_upd a count
       earlier, or reg1 a period later). Not built: still to come with the segment's two-clock
       register.
     - None yet. To be covered by the flow bench's setup slack on the new output delay and the
       retime bench's enable run with the latest word
   * - T18 The drawn cell's register loads no word at tt, 600 MHz or ss
     - No lock there, DJ 25 ps where it locks.
     - high (lock, dj, power)
     - Shorter flop clocks in T2's redraw, not built.
     - 7165f71 runs, design failures 93.


3 Cases of the second review
----------------------------

Each case below was read against the plan and the specification and checked against what is built.
Where a case held, it is entered here in the project's words with what was done about it.

3.1 The TDC reading could belong to the previous code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan said the TDC's output register loads once in eight ref edges but not on which one, and an
early load edge would hand the logic a reading of the code before the last one. The coarse search,
which steps C by one each update, would then stop one step too far, and the gain estimate at C* − 1
would find no crossing. Held for the plan.

The load edge is stated (picoskew blocks, Retiming and read-out timing). reg1 loads on n1's falling
edge after ckr edge 3, the TDC samples at ckr edge 6 an edge that met the new word in every segment,
and the TDC register loads at edge 7 (en_tdc = (c = 2) in dll_core). The loop bench prints the
reading and the word of every update in its log. The sequencer holds each code for two updates in
steps 2 and 3 and uses only the second reading (picoskew control logic, section 3.3), and the model
does the same.

3.2 A clock change during hold could lock the line to two periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Locked at 400 MHz and resumed at 600 MHz from the held codes (with a supply step), the line lies
beyond 3T/2, reads early and walks to 2T, where the lock rule is met with clk90 at 180 degrees. The
figures of the case (2,500 ps held line, 1.8 % per % of supply, 48 ps an update) were checked by
reading, before hold and the clock watch were built. Held for the plan.

The rule is built in the clock watch and the sequencer (picoskew control logic, section 4.4). The
count of the first judged window in lock is stored, and a judged count more than 15 % away restarts
at step 1. Its part in hold, before a release is honoured, is built (picoskew control logic,
section 7) and passed the logic bench's hold cases at tt.

3.3 Partly filled clock-watch windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clock that stops or starts inside a 1,024-cycle window gives a low count that the plan judged as
out of range, with cal_fail, a restart that outranks hold, and held codes or a good lock lost. This
was checked by reading, before the clock watch was built. Held for the plan.

Outside hold, only windows that began and ended with the clock running are judged, and this is built
(picoskew control logic, section 4.2). The rule for hold, where a count only sets clk_stopped and
qualifies the release, is built (picoskew control logic, section 7) and passed the logic bench's
hold cases at tt.
