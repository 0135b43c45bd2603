# The sequencer, modes and clock watch: description of the part not built yet

The tracking filter (rtl/picoskew_track.sv) is built; the start-up sequencer, the lock and
loss-of-lock counters, the modes, the clock watch and the register block are not. They stand in
signoff/pending under `sequencer`, `modes` and `registers`. This is what they must do, on top of
architecture.md (Loop), with the rules that the second review of the plan added. Each rule names the
case of doc/design_review.rst that it answers.

## Timing of a reading (built: doc/blocks.md)

The TDC's output register loads at ckr edge 7 after ck_upd, and the logic reads it at the next
ck_upd edge. A reading taken at update n belongs to the word set at update n − 1, and to no older
word (doc/blocks.md, Retiming and read-out timing).

## Steps 2 and 3: each code held for two updates [case 1]

In the coarse search (step 2) and the gain estimate (step 3) every new code is held for two
updates, and only the second reading after it is used. The first reading is then at least one full
update after the word reached reg1, whatever the load edge turns out to be at a corner or after a
later change of the read-out, so the search never records C* one step too high. The model and the
logic's bench use the same rule, and the flow constrains the code and tdc paths as multicycle paths
that end at those edges.

## Clock count stored in lock [case 2]

While locked, the clock watch keeps the last in-window count. If a later count differs from it by
more than 15 %, either in track or while hold is on (before the release is honoured), the sequencer
restarts at step 1. A line held at 400 MHz codes and resumed at 600 MHz is then never tracked from
the held codes, which lie beyond 3T/2 there and would walk to 2T with locked = 1.

## Windows judged only when they began with the clock running [case 3]

In hold, a clock-watch count only sets STATUS.clk_stopped and qualifies the release; it never sets
cal_fail or orders a restart. Outside hold, a fresh window starts after reset and after edges return,
and only windows that began with the clock running are judged; a partly filled window (the clock
stopped or started inside it) is discarded. Restart still outranks hold for every other cause.
