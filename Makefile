# picoskew: build everything, then sign off.  `make` is the main job, `make test` the tests.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/sch/%.spice,$(SCH))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layout test unit signoff lock
all: build signoff

build: netlists layout build/loop/track_cosim.vvp

netlists: $(NETLISTS)

# fine places the flops' symbols, so its netlist follows their schematics too
build/sch/fine.spice: cells/rflop.sch cells/rflop.sym cells/cflop.sch cells/cflop.sym

# xschem writes a leaf cell as a .subckt; the netlists are build output and never committed.
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/sch -N $*.spice $< >build/sch/$*.log 2>&1 || { cat build/sch/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/sch/$*.log)"; exit 1; }

# the fine cell drawn in Magic; the GDS is build output
layout: build/layout/fine.gds build/lvs/fine.spice
build/layout/fine.gds: layout/fine.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null >build/layout/magic.log 2>&1; test -s $@ || { tail build/layout/magic.log; exit 1; }

# The layout's own schematic is fine's netlist less its estimated wire loads (Cw_*), which the
# benches keep and the drawn cell has as extracted wiring. Generated here, never committed.
build/lvs/fine.spice: build/sch/fine.spice
	@mkdir -p build/lvs
	grep -v '^Cw_' $< >$@
	@! grep -qi '^c' $@ || { echo "$@: a capacitor other than the wire loads is left"; exit 1; }

# the project's own tests: measurements (pytest), the tracking filter (Icarus, Yosys), d_cosim
unit:
	python3 -m pytest -q tests

test: build unit rtl-test cosim-demo signoff

# the sign-off: every configuration in signoff/, whole; the last line of each says its verdict
signoff: build
	@for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

lock:
	signoff lock

# ---- logic: the tracking filter (rtl/picoskew_track.sv) and its d_cosim harness
# The wrapper's presets are iverilog -P parameters; the defaults are the ones cosim_demo.sp expects.
# Changing a TRACK_* value on the command line needs `make -B build/loop/track_cosim.vvp`.
TRACK_PRESET_C   ?= 3
TRACK_PRESET_F   ?= 32
TRACK_PRESET_KF  ?= 32
TRACK_PRESET_NCS ?= 24
TRACK_GAIN_SH    ?= 3
TRACK_P := -P track_cosim.PRESET_C=$(TRACK_PRESET_C) -P track_cosim.PRESET_F=$(TRACK_PRESET_F) \
  -P track_cosim.PRESET_KF=$(TRACK_PRESET_KF) -P track_cosim.PRESET_NCS=$(TRACK_PRESET_NCS) \
  -P track_cosim.GAIN_SH=$(TRACK_GAIN_SH)

.PHONY: rtl-test cosim-demo
rtl-test:
	tests/logic/run.sh

build/loop/track_cosim.vvp: benches/loop/track_cosim.v rtl/picoskew_track.sv
	@mkdir -p build/loop
	iverilog -g2012 -Wall -Wno-timescale -s track_cosim $(TRACK_P) -o $@ $^

# Runs the deck from the project's root (its sim_args name the .vvp from there); fails on a wrong word.
cosim-demo: build/loop/track_cosim.vvp
	ngspice -b benches/loop/cosim_demo.sp >build/loop/cosim_demo.log 2>&1; rc=$$?; \
	  grep -E '^(t =|MISS|cosim-demo)' build/loop/cosim_demo.log; \
	  test $$rc -eq 0 && grep -q '^cosim-demo: PASS' build/loop/cosim_demo.log

# ---- logic bench: picoskew_ctrl in Icarus (cocotb) against the loop model of each corner's own
# block runs (about 3 core-minutes a corner, two ngspice runs side by side)
.PHONY: logic
LOGIC_CORNERS := tt ss ff

logic: netlists
	@mkdir -p build/sim
	@for c in $(LOGIC_CORNERS); do \
	  signoff sim signoff/picoskew.toml logic --corner $$c --out build/sim/logic_$$c || exit 1; \
	done

# ---- flow bench: the logic through ORFS, two threads (about 40 core-minutes)
.PHONY: flow
flow: netlists
	@mkdir -p build/sim
	signoff sim signoff/picoskew.toml flow --out build/sim/flow

# ---- design runs recorded in doc/ (not part of make test)
.PHONY: loop-o1
# [O1] the whole core from every flop at 1 and at 0 with the logic in reset, 600 MHz, tt, ss and ff
loop-o1: build
	@mkdir -p build/loop
	signoff sim benches/loop/o1.toml loop --corner tt,ss,ff --at fclk_mhz=600 --out build/loop/o1 2>&1 | tee build/loop/o1.log

.PHONY: loop-reltol
# the start in lock at the loop decks' reltol and at 1e-4 from one word, tt, 600 MHz
loop-reltol: build
	@mkdir -p build/loop
	signoff sim benches/loop/reltol.toml loop --corner tt --at fclk_mhz=600 --out build/loop/reltol_tt600 2>&1 | tee build/loop/reltol_tt600.log

.PHONY: seg-full
# the seg bench over its whole sweep (94 codes, fine INL and DNL of row 0), tt, ss and ff
seg-full: build
	@mkdir -p build/seg
	signoff sim benches/seg_full.toml seg --corner tt,ss,ff --out build/seg/full 2>&1 | tee build/seg/full.log

.PHONY: loop-full
# the whole core on transistors from 6 fine codes off lock, 24 updates, tt at 400 and 600 MHz
# (about an hour a run on one thread; the two run side by side)
loop-full: build
	@mkdir -p build/loop
	signoff sim benches/loop/full.toml loop --corner tt --out build/loop/full_tt 2>&1 | tee build/loop/full_tt.log

.PHONY: agree
# the sign-off's agree bench at tt, ss and ff, one corner at a time (two ngspice runs each)
AGREE_CORNERS := tt ss ff
agree: build
	@mkdir -p build/sim
	@set -o pipefail; for c in $(AGREE_CORNERS); do \
	  signoff sim signoff/picoskew.toml agree --corner $$c --out build/sim/agree_$$c 2>&1 | tee build/sim/agree_$$c.log || exit 1; \
	done

.PHONY: crossings
# the blocks' shortest benches at the crossing corners (benches/crossings.toml), one run at a time;
# the figures are read into doc/crossings.md
CROSS_BENCHES ?= rx div8 taper tdc line retime
CROSS_CORNERS ?= ss_cold ff_hot
crossings: build
	@mkdir -p build/crossings
	@failed=0; for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b at $$c"; \
	  signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$${b}_$$c \
	    >build/crossings/$${b}_$$c.log 2>&1 || { echo "$$b at $$c: signoff sim failed (build/crossings/$${b}_$$c.log)"; failed=1; }; \
	done; done; exit $$failed
