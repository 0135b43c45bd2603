# picoskew: build everything, then sign off.  `make` is the main job, `make test` the tests.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/sch/%.spice,$(SCH))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists test unit signoff lock
all: build signoff

build: netlists build/loop/track_cosim.vvp

netlists: $(NETLISTS)

# fine places the flops' symbols, so its netlist follows their schematics too
build/sch/fine.spice: cells/rflop.sch cells/rflop.sym cells/cflop.sch cells/cflop.sym

# xschem writes a leaf cell as a .subckt; the netlists are build output and never committed.
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/sch -N $*.spice $< >build/sch/$*.log 2>&1 || { cat build/sch/$*.log; exit 1; }
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/sch/$*.log)"; exit 1; }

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

# ---- logic bench: picoskew_ctrl in Icarus (cocotb) against the loop model at tt, ss and ff
# The corners' line and TDC come from the model bench's block runs: `make logic-params` runs the
# model bench at each corner (about 4 minutes each, 2 threads) and writes model/params/CORNER.txt;
# `make logic-params MODEL_RUN=build/sim/model_` reads earlier run folders (PREFIX + corner) instead.
# The model bench's own verdict does not stop the files: only its block tables are read.
.PHONY: logic logic-params
LOGIC_CORNERS := tt ss ff
MODEL_RUN ?=

logic:
	python3 benches/logic/run.py

logic-params:
	@set -e; for c in $(LOGIC_CORNERS); do \
	  if [ -n "$(MODEL_RUN)" ]; then run=$(MODEL_RUN)$$c; else \
	    $(MAKE) --no-print-directory netlists; run=build/sim/model_$$c; mkdir -p build/sim; \
	    echo "== model bench at $$c -> $$run"; \
	    signoff sim signoff/picoskew.toml model --corner $$c --out $$run >$$run.log 2>&1 \
	      || echo "(the model bench at $$c did not pass; its block tables are still read, see $$run.log)"; \
	  fi; \
	  python3 benches/logic/params.py --corner $$c --run $$run --out model/params/$$c.txt; \
	done

# ---- design runs recorded in doc/ (not part of make test)
.PHONY: loop-o1
# [O1] the whole core from every flop at 1 and at 0 with the logic in reset, 600 MHz, tt, ss and ff
loop-o1: build
	@mkdir -p build/loop
	signoff sim benches/loop/o1.toml loop --corner tt,ss,ff --at fclk_mhz=600 --out build/loop/o1 2>&1 | tee build/loop/o1.log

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
