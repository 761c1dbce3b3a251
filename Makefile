KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := remtap_preamp remtap_latch remtap_ladder remtap_bias remtap_bias_detector remtap_clkbuf
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
UNIT := build/schematic/remtap_comparator.spice
COSIM := build/cosim/remtap_encoder build/cosim/remtap_encoder_steady
LAYOUT := build/layout/remtap_comparator.gds
LVS_NETLISTS := build/layout/lvs/remtap_preamp.spice build/layout/lvs/remtap_comparator.spice
EXTRACTED := build/extracted/merged/remtap_preamp.spice build/extracted/merged/remtap_comparator.spice
CONFIG := signoff/remtap.toml
UNIT_CONFIG := signoff/remtap_comparator.toml
PICTURES := doc/pictures/remtap_preamp.png doc/pictures/remtap_latch.png doc/pictures/remtap_bias_detector.png
MODEL_SOURCES := model/remtap_model.sv model/remtap_model_tb.sv
MODEL := build/model/remtap_model_tb.vvp build/model/verilator/remtap_model_tb

.PHONY: all netlists cosim model layout layout-rules converter pictures curves crossings clocked-skew latch-check datasheet-runs test tcltest signoff pending clean

all: netlists cosim model layout

netlists: $(SCHEMATICS) $(UNIT)

cosim: $(COSIM)

model: $(MODEL)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/schematic/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $(notdir $<)
	@test -s $@ && grep -q '^\.subckt $*' $@

# The unit is listed as a cell while it is still schematic, and signoff takes a
# listed cell's netlist whole, so its file carries its children too.
$(UNIT): cells/remtap_comparator.spice build/schematic/remtap_preamp.spice build/schematic/remtap_latch.spice
	cat build/schematic/remtap_preamp.spice build/schematic/remtap_latch.spice $< > $@

# one GDS holds the unit and its preamp subcell
layout: $(LAYOUT) $(LVS_NETLISTS) $(EXTRACTED)

# Magic exits 0 when its script fails, so the rule checks for the GDS itself.
$(LAYOUT): layout/remtap_comparator.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT_MAGICRC) $<
	@test -s $@ || { echo "the layout script wrote no $@" >&2; exit 1; }

# the drawn cells are matched without their estimated wire loads
build/layout/lvs/%.spice: build/schematic/%.spice
	@mkdir -p $(@D)
	grep -iv '^cwire' $< > $@

# Magic extracts every finger as a device of its own, which made the unit
# simulate twice as slowly, so the simulated netlists have their fingers merged.
build/extracted/merged/%.spice: $(LAYOUT) $(LVS_NETLISTS) scripts/merge_fingers.tcl
	signoff extract $(UNIT_CONFIG) $*
	@mkdir -p $(@D)
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# The rules bench in signoff/remtap.toml runs this script and judges its
# figures, so this target only prints them.
layout-rules: $(LAYOUT)
	$(PYTHON_EXE) measure/layout_rules.py $< remtap_comparator

doc/pictures/remtap_comparator_layout.png: $(LAYOUT) scripts/render_layout.py
	klayout -zz -r scripts/render_layout.py

build/cosim/remtap_encoder: rtl/remtap_encoder.sv sim/remtap_encoder_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s remtap_encoder_cosim -o $@ $^

# the conversion benches' build, whose ready rises three clkd edges after reset
build/cosim/remtap_encoder_steady: rtl/remtap_encoder.sv sim/remtap_encoder_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s remtap_encoder_cosim -P remtap_encoder_cosim.READY_CYCLES=1 -o $@ $^

build/model/remtap_model_tb.vvp: $(MODEL_SOURCES) rtl/remtap_encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -I rtl -o $@ $(MODEL_SOURCES)

# Every delay in the driver is positive, which --no-sched-zero-delay tells Verilator.
build/model/verilator/remtap_model_tb: $(MODEL_SOURCES) rtl/remtap_encoder.sv
	verilator --binary --quiet -j 2 --no-sched-zero-delay -Irtl --top-module remtap_model_tb \
	  -Mdir $(@D) -o $(@F) $(MODEL_SOURCES)

# datasheet pictures of the schematics, committed with this rule
pictures: $(PICTURES) doc/pictures/remtap_comparator_layout.png

doc/pictures/%.png: cells/%.sch scripts/render_schematic.sh
	@mkdir -p $(@D)
	scripts/render_schematic.sh $* $@

# shortest bench of each block at the crossings of the specification's
# ranges, outside CI, with the results table written to doc/crossings.rst
CROSSINGS := ss_cold_high,ff_hot_low,ff_slow_passives,ss_fast_passives,ss_hot_high_core

crossings: all
	@mkdir -p build
	signoff sim offline/remtap_offline.toml gm delay skew --corner $(CROSSINGS) \
	  --out build/crossings | tee build/crossings.log
	tclsh scripts/crossings_table.tcl build/crossings/spec/values.csv build/crossings.log \
	  doc/crossings.rst $$(git rev-parse --short HEAD)

# sampling instants of the running latches at taps 1, 8 and 15
clocked-skew: all
	signoff sim offline/remtap_offline.toml clocked --corner tt,ss_cold,ss_hot,ff_cold \
	  --out build/clocked | tee build/clocked.log

# the model's levels at units 1, 8 and 15 over the offset bench's 30 samples
# at ss_hot, recorded in doc/datasheet.rst
latch-check: all
	signoff sim offline/remtap_offline.toml latch_check --corner ss_hot --samples 30 -j 2 \
	  --out build/latch_check | tee build/latch_check.log

# datasheet runs outside CI: input-referred noise, ladder mismatch, power by
# block, wake-up from the bias current, and 64 samples of the full-scale sine
# on the transistors compared code by code with the model
datasheet-runs: all
	@mkdir -p build/datasheet
	signoff sim offline/remtap_offline.toml noise --corner tt,ss_cold,ss_hot,ff_cold \
	  --out build/datasheet/noise | tee build/datasheet/noise.log
	signoff sim offline/remtap_offline.toml ladder --corner tt --samples 30 \
	  --out build/datasheet/ladder | tee build/datasheet/ladder.log
	signoff sim offline/remtap_offline.toml power --corner tt \
	  --out build/datasheet/power | tee build/datasheet/power.log
	signoff sim offline/remtap_offline.toml wakeup --corner tt,ss_cold \
	  --out build/datasheet/wakeup | tee build/datasheet/wakeup.log
	signoff sim offline/remtap_offline.toml sine --corner tt,ss_hot --samples 0 \
	  --out build/datasheet/sine | tee build/datasheet/sine.log

# the datasheet's curves from the run folders of a whole signoff run
RUN ?= build/signoff/remtap
curves:
	tclsh scripts/plot_curves.tcl $(RUN) doc/pictures

# whole converter at the typical corner
converter: all
	signoff sim $(CONFIG) ramp --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)
	signoff run $(UNIT_CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: all tcltest
	$(MAKE) --no-print-directory pending
	signoff run $(UNIT_CONFIG) | tee build/signoff_unit.log
	@tail -n 1 build/signoff_unit.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
