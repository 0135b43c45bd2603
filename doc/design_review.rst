Second review of the plan: cases that held
===========================================

Each case below was read against the plan and the specification and checked against what is built.
Where a case held, it is entered here in the project's words with what was done about it. The
project's own table of the first review's findings is doc/review.md.

1. The TDC reading could belong to the previous code
----------------------------------------------------

The plan said the TDC's output register loads once in eight ref edges but not on which one, and an
early load edge would hand the logic a reading of the code before the last one. The coarse search,
which steps C by one each update, would then stop one step too far, and the gain estimate at C* − 1
would find no crossing. Held for the plan.

Done: the load edge is stated (doc/blocks.md): reg1 loads at the n1 edge after ckr edge 4, the
first edge to cross the whole line with the new word enters at edge 5 and is sampled at edge 6, and
the TDC register loads at edge 7 (en_tdc = (c = 2) in cells/dll_core.sp). The loop bench prints the
reading and the word of every update (see its log). The sequencer is not built yet: its description
(doc/sequencer.md) holds each code for two updates in steps 2 and 3 and uses only the second reading,
and it stays in signoff/pending.

2. A clock change during hold could lock the line to two periods
----------------------------------------------------------------

Locked at 400 MHz and resumed at 600 MHz from the held codes (with a supply step), the line lies
beyond 3T/2, reads early and walks to 2T, where the lock rule is met with clk90 at 180 degrees. The
figures of the case (2,500 ps held line, 1.8 % per % of supply, 48 ps an update) were checked by
reading; nothing was simulated, because hold and the clock watch are not built. Held for the plan.

Done: the rule (store the clock count in lock; a count more than 15 % away restarts at step 1, in
track or before a hold release) is in doc/sequencer.md, and the case stays in signoff/pending under
`modes`.

3. Partly filled clock-watch windows
------------------------------------

A clock that stops or starts inside a 1,024-cycle window gives a low count that the plan judged as
out of range: cal_fail, a restart that outranks hold, and held codes or a good lock lost. Checked by
reading; not simulated (the clock watch is not built). Held for the plan.

Done: the rule (in hold a count only sets clk_stopped and qualifies the release; outside hold judge
only windows that began with the clock running) is in doc/sequencer.md, and the case stays in
signoff/pending under `modes`.
