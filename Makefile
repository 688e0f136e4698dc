# Brinz register file: netlists, sequencer cells, bench stimuli and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
BUILD := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
export TMPDIR := /tmp

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
STIMULI := $(foreach bench,patterns nullify wake powerdown,$(BUILD)/benches/$(bench)_stim.spice)

.PHONY: all netlists sequencer stimuli test signoff sim falling-edge setup-patterns powerdown-stopped nullify-plain nullify-fine-step clean

all: netlists sequencer stimuli layout

netlists: $(LEAF_NETLISTS)

# xschem needs its own folder under HOME, and more than a few runs in one
# second can exit with no netlist, so the leaves are netlisted one at a time.
.NOTPARALLEL: netlists
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

sequencer: $(BUILD)/seq/brz_sequencer.spice

# Both scripts write under build/seq, so BUILD must stay build for this pair.
$(BUILD)/seq/brz_sequencer.v: rtl/brz_sequencer.sv flow/synth.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	yosys -q -l $(BUILD)/seq/yosys.log -c flow/synth.tcl || { rm -f $@; exit 1; }
	@test -s $@ || { echo "yosys wrote no $@"; exit 1; }

$(BUILD)/seq/brz_sequencer.spice: $(BUILD)/seq/brz_sequencer.v flow/write_spice.tcl
	rm -f $@
	openroad -no_init -exit flow/write_spice.tcl > $(BUILD)/seq/openroad.log 2>&1 \
	  || { cat $(BUILD)/seq/openroad.log; rm -f $@; exit 1; }
	@grep -q '^\.SUBCKT brz_sequencer CLK PD PRE_EN WL_EN CLAMP_IN READY VPWR VGND$$' $@ \
	  || { echo "no brz_sequencer subcircuit with the expected ports in $@"; rm -f $@; exit 1; }

# brz_sequencer placed and routed by the stock OpenROAD flow, under build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/sequencer_flow.py

stimuli: $(STIMULI) $(BUILD)/benches/brz_macro_supplies.spice

# the macro with an ammeter in each block's supply, for the idle and power-down bench
$(BUILD)/benches/brz_macro_supplies.spice: benches/supply_split.py spice/brz_macro.spice spice/brz_core.spice
	@mkdir -p $(dir $@)
	$(PYTHON) benches/supply_split.py -o $@

$(BUILD)/benches/%_stim.spice: benches/stimulus.py benches/sequence.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/stimulus.py $* -o $@

# One whole-macro run peaks near 3.9 GB, so side-by-side runs are capped by
# the free memory at 4.5 GB each as well as by the cores.
CORES := $(shell nproc)
MEMORY_JOBS := $(shell awk '/^MemAvailable:/ {print int($$2 / (4500 * 1024))}' /proc/meminfo)
JOBS ?= $(shell n=$(MEMORY_JOBS); [ $$n -le $(CORES) ] || n=$(CORES); [ $$n -ge 1 ] || n=1; echo $$n)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest -q tests

# every configuration in turn, each ending on its verdict line
signoff: all
	@echo "signoff run -j $(JOBS) on $(CORES) cores"
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=$$?; \
	done; exit $$status

# one bench at one corner while designing: make sim BENCH=patterns CORNER=tt_1v80_27C
BENCH ?= patterns
CORNER ?= tt_1v80_27C
sim: all
	signoff sim signoff/brinz.toml $(BENCH) --corner $(CORNER)

# the sequencer's testbench and reset test in Icarus, logs in build/logic
.PHONY: logic
logic:
	$(PYTHON) tb/run.py --out $(BUILD)/logic

# Drawn read column. Magic stops a script at its first error and then reads
# stdin, so stdin is closed and the GDS, which the script deletes first, is
# tested for.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout
layout: $(BUILD)/layout/brz_column.gds $(BUILD)/layout/brz_row.gds $(BUILD)/layout/brz_core.gds

$(BUILD)/layout/brz_column.gds: layout/brz_column.tcl layout/shapes.tcl
	@mkdir -p $(dir $@)
	LAYOUT_DIR=$(abspath $(dir $@)) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > $(dir $@)magic.log 2>&1 || { cat $(dir $@)magic.log; exit 1; }
	@test -s $@ || { cat $(dir $@)magic.log; echo "magic wrote no $@"; exit 1; }

# Drawn row slice, beside the column in the same folder, with its own log
$(BUILD)/layout/brz_row.gds: layout/brz_row.tcl layout/shapes.tcl
	@mkdir -p $(dir $@)
	LAYOUT_DIR=$(abspath $(dir $@)) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > $(dir $@)magic_row.log 2>&1 || { cat $(dir $@)magic_row.log; exit 1; }
	@test -s $@ || { cat $(dir $@)magic_row.log; echo "magic wrote no $@"; exit 1; }

# Drawn core, which places the column and the slice from their saved cells
$(BUILD)/layout/brz_core.gds: layout/brz_core.tcl layout/shapes.tcl $(BUILD)/layout/brz_column.gds \
  $(BUILD)/layout/brz_row.gds
	LAYOUT_DIR=$(abspath $(dir $@)) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > $(dir $@)magic_core.log 2>&1 || { cat $(dir $@)magic_core.log; exit 1; }
	@test -s $@ || { cat $(dir $@)magic_core.log; echo "magic wrote no $@"; exit 1; }

# the committed pictures of the column, the core and close-ups, remade by hand after a layout change
PYTHON_EXE ?= python3
.PHONY: picture
picture: $(BUILD)/layout/brz_column.gds $(BUILD)/layout/brz_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/brz_column.gds doc/brz_column.png doc/brz_column_cells.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/brz_core.gds doc/brz_core.png doc/brz_core_slices.png

# Outside CI: each block's shortest bench at the locked corners and at the
# crossings of benches/crossings.toml, two runs side by side. summary.log holds
# every figure and row verdict, runs/spec/values.csv the rows at each corner.
CROSSING_BENCHES := bitcell clock decoder latch_hold nullify_driver dead_setup sense write_driver \
  bitline_hold leakage hold_snm
CROSSING_CORNERS := tt_1v80_27C ss_1v62_0C ff_1v98_100C fs_1v62_0C sf_1v98_100C \
  ss_1v98_0C ff_1v62_100C ss_1v62_0C_rc_low ff_1v98_100C_rc_high fs_1v62_100C sf_1v62_100C
CROSSINGS_OUT ?= $(BUILD)/crossings
comma := ,
space := $(subst x, ,x)

.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSINGS_OUT)
	@{ signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	    --corner $(subst $(space),$(comma),$(strip $(CROSSING_CORNERS))) \
	    -j 2 --out $(CROSSINGS_OUT)/runs 2>&1; echo $$? > $(CROSSINGS_OUT)/status; } \
	  | tee $(CROSSINGS_OUT)/summary.log
	@echo "crossings: $(CROSSINGS_OUT)/summary.log and $(CROSSINGS_OUT)/runs/spec/values.csv"
	@exit $$(cat $(CROSSINGS_OUT)/status)

# Outside CI: one bench on a variant of its stimulus, through a copy of its deck
VARIANT_CONFIG = signoff/brinz.toml
# $(1) target, $(2) bench, $(3) deck variable, $(4) variant, $(5) stimulus.py arguments
define variant
$(BUILD)/benches/$(4)_stim.spice: benches/stimulus.py benches/sequence.py
	@mkdir -p $$(dir $$@)
	$$(PYTHON) benches/stimulus.py $(5) -o $$@

$(BUILD)/benches/$(4).sp: benches/$(2).sp
	@mkdir -p $$(dir $$@)
	sed -e 's#\.\./#../../#g' -e 's#$(2)_stim#$(4)_stim#' $$< > $$@

$(1): all $(BUILD)/benches/$(4).sp $(BUILD)/benches/$(4)_stim.spice
	signoff sim $$(VARIANT_CONFIG) $(2) --corner $$(CORNER) \
	  -D $(3)=$(BUILD)/benches/$(4).sp --out $(BUILD)/$(1)
endef

# The synchronous inputs change exactly at the falling edge, which the input
# latches must hold off until the wordlines close.
$(eval $(call variant,falling-edge,patterns,pattern_deck,patterns_falling,patterns --launch falling))

# Every synchronous input arrives the published setup before the rising edge,
# at the slow corner unless CORNER is given. The patterns are followed by writes
# with ZWS high right after suppressed zero writes, which patterns.py checks too.
# Without bypass: with it the operating point of this harness at ss_1v62_0C left
# CLK and the input pins near mid-rail (design note on sign-off time).
setup-patterns: CORNER = ss_1v62_0C
setup-patterns: export PATTERN_SEQUENCE = patterns_zero_writes
$(eval $(call variant,setup-patterns,patterns,pattern_deck,patterns_setup,patterns_zero_writes --launch setup --no-bypass))

# The clock stops low before PD rises, with no rising edge after it, which the
# interface forbids. The clamp never engages, so the keepers feed the read
# stacks' leakage for the whole power-down.
$(eval $(call variant,powerdown-stopped,powerdown,powerdown_deck,powerdown_stopped,powerdown_stopped))

# The zero-write energies against the integration: the plain trapezoidal rule, and a step
# cap of 20 ps in place of 200 ps, each beside the nullify bench as it runs in sign-off.
nullify-plain: CORNER = tt_1v80_27C
$(eval $(call variant,nullify-plain,nullify,nullify_deck,nullify_plain,nullify --xmu 0.5))
# The fine step takes longer than the bench's time-out, so it runs under a configuration that
# includes the sign-off's and multiplies every time-out by four.
nullify-fine-step: CORNER = tt_1v80_27C
nullify-fine-step: VARIANT_CONFIG = $(BUILD)/benches/patient.toml
nullify-fine-step: $(BUILD)/benches/patient.toml
$(BUILD)/benches/patient.toml:
	@mkdir -p $(dir $@)
	printf 'include = "signoff/brinz.toml"\npatience = 4\n' > $@
$(eval $(call variant,nullify-fine-step,nullify,nullify_deck,nullify_fine_step,nullify --max-step-ps 20))

# The datasheet's plots, remade by hand from the last sign-off run (make signoff)
# and the dead-word sweep (make model-sweep-dead).
.PHONY: plots
plots:
	@$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib numpy
	$(PYTHON) benches/plots.py --signoff $(BUILD)/signoff/brinz --sweep $(MODEL_SWEEPS)/dead.csv --out doc

clean:
	rm -rf $(BUILD)

# Outside CI: the leakage model beside brz_array over the number of dead words (every word
# holding ones, at ff_1v98_100C unless CORNER is given) and over temperature from 0 to 100 C at
# typical process and 1.8 V. Each writes a CSV under build/model_sweeps, failed runs included.
MODEL_SWEEPS := $(BUILD)/model_sweeps
MODEL_TEMPERATURES := 0,25,50,75,100
gather_csv = find $(MODEL_SWEEPS)/$(1) -name model.csv | sort \
  | xargs -r awk 'FNR == 1 && NR != 1 {next} {print}' > $(MODEL_SWEEPS)/$(1).csv

.PHONY: model-sweeps model-sweep-dead model-sweep-temperature
model-sweeps: model-sweep-dead model-sweep-temperature

model-sweep-dead: CORNER = ff_1v98_100C
model-sweep-dead: all
	@mkdir -p $(MODEL_SWEEPS)
	@signoff sim benches/model_sweeps.toml model_dead --corner $(CORNER) \
	  --out $(MODEL_SWEEPS)/dead > $(MODEL_SWEEPS)/dead.log 2>&1; status=$$?; \
	  $(call gather_csv,dead); cat $(MODEL_SWEEPS)/dead.log; exit $$status

model-sweep-temperature: all
	@mkdir -p $(MODEL_SWEEPS)
	@signoff sim signoff/brinz.toml model --corner tt_1v80_27C --at temp=$(MODEL_TEMPERATURES) -j 2 \
	  --out $(MODEL_SWEEPS)/temperature > $(MODEL_SWEEPS)/temperature.log 2>&1; status=$$?; \
	  $(call gather_csv,temperature); cat $(MODEL_SWEEPS)/temperature.log; exit $$status
