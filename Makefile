# Alacount: netlists, logic, benches and checks. `make help` lists the targets.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
BUILD := build
CELLS := ota strongarm srlatch dac bias testbranch
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/alacount.toml
PY ?= python3
# a short TMPDIR (Yosys' abc hangs on long ones; harmless elsewhere)
export TMPDIR ?= /tmp

SWEEPS := benches/sweeps.toml
RUNS := doc/runs


comma := ,
space := $(subst ,, )

.PHONY: all help netlists logic build layout layout-plots flow block test signoff check demo trim overrange spare crossings gradient linearity plots model-plots clean

all: build

help:
	@echo "make build      netlists from xschem and the compiled logic"
	@echo "make layout     GDS of every drawn block (layout/*.tcl) in build/layout"
	@echo "make layout-plots  doc/plots/layout_CELL.png from those GDS"
	@echo "make flow       the logic through the stock OpenROAD flow (build/flow), doc/plots/layout_logic.png"
	@echo "make test       pytest: the measurement code"
	@echo "make signoff    signoff run on each configuration in signoff/, then the pending list"
	@echo "make check      build, test, signoff (what CI runs)"
	@echo "make demo       the whole channel at 5 uA, typical: count, and doc/plots/demo_5u.png"
	@echo "make plots      doc/plots/conversion.png from the last make signoff"
	@echo "make model-plots  the model bench at each corner: doc/plots/model_transfer.png, model_inl.png"
	@echo "make trim       trim sweep, codes 0..15, each corner (review R2): doc/runs/trim.txt"
	@echo "make overrange  12 uA for two windows, then 9 uA, tt (review R1): doc/runs/overrange.txt"
	@echo "make spare      test leg's spare, bias currents, each corner (R5, R7): doc/runs/spare.txt"
	@echo "make gradient   Vth and sheet-resistance gradients over the drawn positions, tt: doc/runs/gradient.txt"
	@echo "make block BENCH=ota_ac CORNER=ss_cold   one block bench of benches/blocks.toml at one corner"
	@echo "make crossings  block benches and the channel at the crossing corners: doc/runs/crossings.txt"
	@echo "make linearity  conv at 11 inputs, each corner, residue-corrected: doc/runs/linearity.txt, doc/plots/linearity_inl.png"

# ---- netlists: one xschem run a cell --------------------------------------------------
# HOME/.xschem must exist and undo stays in memory, so that parallel runs do not exit 1
# without a netlist (an xschem trap on this machine). The generated netlist is written as is;
# only xschem's closing .end is dropped, so that decks can include it.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< > $(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; cat $(@D)/$*.xschem.log; rm -f $@; exit 1; }
	@sed -i '/^\.end$$/d' $@

netlists: $(NETLISTS)

# ---- layout: one Magic Tcl script a drawn block, run in build/layout -----------------
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.magic.log 2>&1 \
	  || { cat $*.magic.log; exit 1; }
	@test -s $@ || { echo "no $@"; cat $(@D)/$*.magic.log; exit 1; }
	@grep '^centroid' $(@D)/$*.magic.log || true

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

# pictures in the kit's layer colours; KLayout's Python module is in $(PYTHON_EXE)
layout-plots: layout
	for c in $(DRAWN); do $(or $(PYTHON_EXE),$(PY)) meas/plot_layout.py $(BUILD)/layout/$$c.gds doc/plots/layout_$$c.png; done

# ---- logic: compiled for ngspice's d_cosim (Icarus) --------------------------------------
$(BUILD)/logic/alacount_logic.vvp: rtl/alacount_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s alacount_logic -o $@ $<

logic: $(BUILD)/logic/alacount_logic.vvp

build: netlists logic layout

# ---- the logic through the stock OpenROAD flow, sky130hd ------------------------------
FLOW_GDS := $(BUILD)/flow/results/sky130hd/alacount_logic/base/6_final.gds

flow:
	flow/run.sh
	$(or $(PYTHON_EXE),$(PY)) meas/plot_layout.py $(FLOW_GDS) doc/plots/layout_logic.png 600

# ---- tests and sign-off -----------------------------------------------------------------
test: build
	$(PY) -m pytest -q tests

# The channel's configuration takes every core; the drawn blocks' own configurations run one
# after another on one more, beside it, for their first minutes. Each run's output is printed
# when both are done.
JOBS := $(shell nproc)
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: build layout
	@mkdir -p $(BUILD)/logs
	@echo "== signoff on $(JOBS) cores"
	@{ signoff run -j $(JOBS) $(CONFIG) > $(BUILD)/logs/alacount.log 2>&1; echo $$? > $(BUILD)/logs/alacount.rc; } & \
	{ for c in $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); \
	    signoff run -j 1 $$c > $(BUILD)/logs/$$n.log 2>&1; echo $$? > $(BUILD)/logs/$$n.rc; done; } & \
	wait; status=0; \
	for c in $(CONFIG) $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat $(BUILD)/logs/$$n.log; \
	  [ "$$(cat $(BUILD)/logs/$$n.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending (open items, printed on every run)"; cat signoff/pending; \
	exit $$status

check: build test signoff

# ---- the main job: the whole channel at 5 uA, typical ----------------------------------
# signoff sim exits non-zero when any row at this point misses; the demo still draws its plot
# and prints every row's verdict, and fails only when the simulation gave no count.
DEMO_RUN := $(BUILD)/signoff/alacount.sim.conv/spec/conv/tt_iin_5u
demo: build
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) conv --corner tt --at iin=5u > $(BUILD)/demo.log 2>&1 || true
	@grep -q '^conv tt iin=5u: count=' $(BUILD)/demo.log && test -s $(DEMO_RUN)/conv_wave.txt \
	  || { cat $(BUILD)/demo.log; echo "demo: the simulation gave no count"; exit 1; }
	@grep -o 'count=[0-9]*' $(BUILD)/demo.log | head -1
	@grep '^row ' $(BUILD)/demo.log
	$(PY) meas/plot_conv.py $(DEMO_RUN)/conv_wave.txt \
	  doc/plots/demo_5u.png "Alacount conv at 5 uA, tt, ota, dac and test branch extracted (make demo)"

# ---- recorded sweeps (results committed in doc/runs/, failures too) -------------------
CORNERS := tt ss_cold ff_hot

trim: build
	@mkdir -p $(RUNS)
	{ echo "# make trim: benches/trim.sp through signoff sim, dac, ota and testbranch extracted, $$(date -u +%F)"; \
	  for c in $(CORNERS); do signoff sim $(SWEEPS) trim --corner $$c | sed -n 1p; done; } | tee $(RUNS)/trim.txt

spare: build
	@mkdir -p $(RUNS)
	{ echo "# make spare: benches/spare.sp, no mismatch, through signoff sim, dac, ota and testbranch extracted, $$(date -u +%F)"; \
	  for c in $(CORNERS); do signoff sim $(SWEEPS) spare --corner $$c | sed -n 1p; done; } | tee $(RUNS)/spare.txt

overrange: build
	@mkdir -p $(RUNS)
	{ echo "# make overrange: benches/overrange.sp through signoff sim, tt, dac, ota and testbranch extracted, $$(date -u +%F)"; \
	  signoff sim $(SWEEPS) overrange --corner tt | sed -n 1p; } | tee $(RUNS)/overrange.txt

# one block bench at one corner of benches/corners.toml (schematic)
BLOCKS := benches/blocks.toml
BENCH ?= ota_op
CORNER ?= tt
block: build
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# the crossings of the specification's ranges: each block's shortest bench at ss_cold and each
# crossing, then the channel (drawn blocks extracted) at each crossing
CROSSINGS := ff_hot_lowv,ss_hot_highv,ss_cold_rclow,ff_hot_rchigh
crossings: build
	@mkdir -p $(RUNS)
	{ echo "# make crossings: benches/blocks.toml (schematic) and benches/crossings.toml (ota, dac, testbranch extracted) through signoff sim, $$(date -u +%F)"; \
	  signoff sim $(BLOCKS) ota_ac cmp_range dac_dc testbranch_start --corner ss_cold,$(CROSSINGS) -j $(JOBS) | grep -v '^Not a sign-off' || echo "# signoff sim exited non-zero"; \
	  signoff sim benches/crossings.toml conv --corner $(CROSSINGS) --at iin=0.5u,9u -j $(JOBS) | grep -v '^Not a sign-off' || echo "# signoff sim exited non-zero"; \
	  signoff sim benches/crossings.toml test leak tbstab stab --corner $(CROSSINGS) -j $(JOBS) | grep -v '^Not a sign-off' || echo "# signoff sim exited non-zero"; \
	} | tee $(RUNS)/crossings.txt

# linear gradients over the drawn positions (dac, and testbranch once drawn), tt
gradient: build layout
	$(PY) meas/gradient.py $(RUNS)/gradient.txt

# The channel's own INL: conv at 11 inputs from 1 to 95 % of full scale, off the rows' inputs,
# each count corrected by the charge held at the window's two ends. One run a worker; the
# model's INL goes beside it with LINEARITY_MODEL="tt=FILE ..." (model_inl.txt of make model-plots).
LINEARITY_INPUTS := 0.1u,0.7u,1.3u,2.1u,3.3u,4.1u,5.2u,6.3u,7.4u,8.2u,9.5u
LINEARITY_JOBS ?= $(shell nproc)
LINEARITY_MODEL ?=
LINEARITY_SIM = signoff sim $(SWEEPS) linearity --corner $(subst $(space),$(comma),$(CORNERS)) \
  --at iin=$(LINEARITY_INPUTS) -j $(LINEARITY_JOBS)
linearity: build
	@mkdir -p $(RUNS) $(BUILD)/logs
	$(LINEARITY_SIM) | tee $(BUILD)/logs/linearity.log
	$(PY) meas/linearity.py --runs $(BUILD)/signoff/alacount-sweeps.sim.linearity/spec/linearity \
	  --corners $(subst $(space),$(comma),$(CORNERS)) --inputs $(LINEARITY_INPUTS) \
	  --command "$(LINEARITY_SIM)" $(foreach m,$(LINEARITY_MODEL),--model $(m)) \
	  $(RUNS)/linearity.txt doc/plots/linearity_inl.png

# the model's transfer curve and INL at each corner (its block parameters from each corner)
MODEL_RUNS := $(BUILD)/signoff/alacount.sim.model/spec/model
model-plots: build
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 | tee $(BUILD)/model.log
	$(PY) meas/plot_model.py doc/plots/model $(foreach c,$(CORNERS),$(c)=$(MODEL_RUNS)/$(c)/model_inl.txt)

# the datasheet's conversion plot, from the last `make signoff` (doc/plots/conversion.png)
plots:
	$(PY) meas/plot_values.py $(BUILD)/signoff/alacount/spec/values.csv doc/plots/conversion.png

clean:
	rm -rf $(BUILD)
