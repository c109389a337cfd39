PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt_0v70_25c
KIT_LIBRARY := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.sp

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCH_KIT_CELLS := INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L AND2x2_ASAP7_75t_L TIEHIx1_ASAP7_75t_L TIELOx1_ASAP7_75t_L DFFHQNx1_ASAP7_75t_L
KIT_CELLS := $(sort $(notdir $(basename $(wildcard xschem/sym/kit/*.sym))) $(BENCH_KIT_CELLS))
VERILOGA := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VERILOGA))
XSCHEM_HOME := $(CURDIR)/build/home

.PHONY: all netlists kit osdi build test pytest signoff loop settle loop48 wire2 crossings trim_spread plots logic model noise phase_sweep flow routed_png clean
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
	  echo "CPU of every bench job and planted fault:"; \
	  $(PYTHON) tools/cpu_table.py build/signoff/celfvc || status=1; \
	  exit $$status

test: build pytest signoff

# the main job: the whole transistor run at the corner and its lock plot
loop: build
	rm -rf build/loop
	tools/follow.sh build/loop/spec/whole/$(CORNER)_mdiv_16/command.log \
	  $(SIGNOFF) sim signoff/celfvc.toml whole --corner $(CORNER) --out build/loop
	$(PYTHON) -m celfvc.plots lock build/loop/spec/whole/$(CORNER)_mdiv_16 doc/lock_transient.png

# the settling run at the corner and its plot
settle: build
	rm -rf build/settle
	tools/follow.sh build/settle/spec/loop/$(CORNER)_mdiv_16/command.log \
	  $(SIGNOFF) sim signoff/celfvc.toml loop --corner $(CORNER) --out build/settle
	$(PYTHON) -m celfvc.plots lock build/settle/spec/loop/$(CORNER)_mdiv_16 doc/settling_tt.png

# the 48-cycle whole transistor run at every corner (make -j3 loop48 runs them side by side);
# signoff sim exits 1 because no row reads whole48, so the runs' own lines are checked
LONG_CORNERS := tt_0v70_25c ss_0v665_125c ff_0v735_m40c
loop48: $(LONG_CORNERS:%=loop48-%)

loop48-%: build
	-$(SIGNOFF) sim sweeps/celfvc_long.toml whole48 --corner $* -j 1 --out build/loop48/$*
	grep -h "DIV counts\|VCTRL at\|^response_ok = \|^agreement_pct = \| bench: wall " \
	  build/loop48/$*/spec/whole48/$*/command.log

# every bench at the slow corner with every wire load doubled, and each block's shortest bench
# at the crossings of process, temperature, supply and passives that the specification allows;
# signoff sim exits 1 where a row misses, so the figures are read from its tables
WIRE_BENCHES := vco divider bias loop whole model mismatch
CROSSING_BENCHES := bias vco divider ota converter
CROSSINGS := ss_cold ff_hot_low ff_passives_high ss_passives_low
crossing_ss_cold := --corner ss_0v665_125c --at temp=-40
crossing_ff_hot_low := --corner ff_0v735_m40c --at temp=125 --at vdd=0.665
crossing_ff_passives_high := --corner ff_0v735_m40c --at rscale=1.15 --at cscale=1.15
crossing_ss_passives_low := --corner ss_0v665_125c --at rscale=0.85 --at cscale=0.85
JOBS ?= 4

wire2: build
	-$(SIGNOFF) sim signoff/celfvc.toml $(WIRE_BENCHES) --corner ss_0v665_125c --at cwire=0.3e-15 \
	  -j $(JOBS) --out build/wire2
	cat build/wire2/spec/table.md

crossings: $(CROSSINGS:%=crossing-%)

crossing-%: build
	-$(SIGNOFF) sim sweeps/celfvc_long.toml $(CROSSING_BENCHES) $(crossing_$*) -j $(JOBS) --out build/crossings/$*
	cat build/crossings/$*/spec/table.md

# the trim's spread with fast devices, at -40 and at 125 C: twelve cold starts at every M that
# differ only in where the DIV edges fall against the trim's windows, SPREAD_WORKERS starts at a
# time in each of the two jobs; signoff sim exits 1 where a row misses, so the table is printed
# either way
SPREAD_WORKERS ?= 4

trim_spread: build
	-CELFVC_WORKERS=$(SPREAD_WORKERS) $(SIGNOFF) sim sweeps/celfvc_long.toml trim_spread \
	  --corner ff_0v735_m40c -j 2 --out build/trim_spread
	grep -h "^  M 1[0-6]: \| bench: wall " build/trim_spread/spec/trim_spread/*/command.log
	cat build/trim_spread/spec/table.md

# the behavioural loop with fll_ctrl at the corner: cold start at every M, trim and relock
model: build
	$(SIGNOFF) sim signoff/celfvc.toml model --corner $(CORNER) --out build/model

# the noise bench at the corner and its phase noise by source; signoff sim exits 1 when a row is
# missed, so the plot reads the table that this run writes, and fails without one
noise: build
	rm -f build/noise/spec/noise/$(CORNER)/phase_noise.csv
	-$(SIGNOFF) sim signoff/celfvc.toml noise --corner $(CORNER) --out build/noise
	$(PYTHON) -m celfvc.plots phase_noise build/noise/spec/noise/$(CORNER)/phase_noise.csv doc/phase_noise_tt.png

# fll_ctrl's self-checking bench and reset test
logic:
	$(PYTHON) -m benches.logic --work build/logic

# fll_ctrl through the stock OpenROAD flow, and a picture of the routed block
FLOW_RESULTS := build/flow/spec/flow/tt_0v70_25c/orfs/results/asap7/fll_ctrl/base
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

flow: build
	$(SIGNOFF) sim signoff/celfvc.toml flow --out build/flow

routed_png: $(FLOW_RESULTS)/6_final.gds
	$(KLAYOUT_PYTHON) tools/routed_png.py $(FLOW_RESULTS)/6_final.gds doc/fll_ctrl_routed.png

$(FLOW_RESULTS)/6_final.gds:
	$(MAKE) flow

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
