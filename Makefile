PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_0v70_25c
KIT_LIBRARY := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCH_KIT_CELLS := INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L AND2x2_ASAP7_75t_L TIEHIx1_ASAP7_75t_L TIELOx1_ASAP7_75t_L
KIT_CELLS := $(sort $(notdir $(basename $(wildcard xschem/sym/kit/*.sym))) $(BENCH_KIT_CELLS))
VERILOGA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOGA))
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists kit osdi build test pytest signoff loop settle loop48 plots logic model phase_sweep clean
all: build

build: netlists kit osdi

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym xschem/sym/kit/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

kit: build/kit/cells.sp

build/kit/cells.sp: tools/kitcells.py $(wildcard xschem/sym/kit/*.sym) Makefile
	$(PYTHON) tools/kitcells.py $(KIT_LIBRARY) $@ $(KIT_CELLS)

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/celfvc.toml; status=$$?; \
	  echo "bench wall and CPU times:"; \
	  grep -H " bench: wall " build/signoff/celfvc/spec/*/*/command.log; \
	  grep -h " bench: wall " build/signoff/celfvc/spec/*/*/command.log | awk \
	    '{ for (i = 1; i < NF; i++) if ($$i == "CPU") sum += $$(i + 1) } \
	     END { printf "CPU of every bench job: %.1f minutes\n", sum / 60 }'; \
	  exit $$status

test: build pytest signoff

# the main job: the whole transistor run at the corner and its lock plot
loop: build
	$(SIGNOFF) sim signoff/celfvc.toml whole --corner $(CORNER) --out build/loop
	$(PYTHON) -m celfvc.plots lock build/loop/spec/whole/$(CORNER)_mdiv_16 doc/lock_transient.png

# the settling run at the corner and its plot
settle: build
	$(SIGNOFF) sim signoff/celfvc.toml loop --corner $(CORNER) --out build/settle
	$(PYTHON) -m celfvc.plots lock build/settle/spec/loop/$(CORNER)_mdiv_16 doc/settling_tt.png

loop48: build
	CELFVC_WHOLE_CYCLES=48 $(SIGNOFF) sim signoff/celfvc.toml whole --corner $(CORNER) --out build/loop48

# the behavioural loop with fll_ctrl at the corner: cold start at every M, trim and relock
model: build
	$(SIGNOFF) sim signoff/celfvc.toml model --corner $(CORNER) --out build/model

# fll_ctrl's self-checking bench and reset test
logic:
	$(PYTHON) -m benches.logic --work build/logic

# the converter's static error at 8 phases of DIV against REF at the nominal seed, outside CI;
# signoff sim exits 1 here because the sweep prints no row figure, so its own lines are checked
phase_sweep: build
	-CELFVC_MISMATCH_MODE=phase_sweep $(SIGNOFF) sim signoff/celfvc.toml mismatch --corner $(CORNER) --out build/phase_sweep
	grep "^phase [0-9]" build/phase_sweep/spec/mismatch/$(CORNER)/command.log
	grep "^phase_spread_pct = " build/phase_sweep/spec/mismatch/$(CORNER)/command.log

plots: build
	$(SIGNOFF) sim signoff/celfvc.toml vco --corner $(CORNER) --out build/plots
	$(PYTHON) -m celfvc.plots tuning build/plots/spec/vco/$(CORNER)_vdd_0.665/tuning.csv doc/tuning_tt.png

clean:
	rm -rf build
