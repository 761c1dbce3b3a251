KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := remtap_preamp remtap_latch remtap_ladder remtap_bias remtap_clkbuf
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
UNIT := build/schematic/remtap_comparator.spice
COSIM := build/cosim/remtap_encoder
CONFIG := signoff/remtap.toml
PICTURES := doc/pictures/remtap_preamp.png doc/pictures/remtap_latch.png

.PHONY: all netlists cosim converter pictures test tcltest signoff pending clean

all: netlists cosim

netlists: $(SCHEMATICS) $(UNIT)

cosim: $(COSIM)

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

$(COSIM): rtl/remtap_encoder.sv sim/remtap_encoder_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s remtap_encoder_cosim -o $@ $^

# datasheet pictures of the schematics, committed with this rule
pictures: $(PICTURES)

doc/pictures/%.png: cells/%.sch scripts/render_schematic.sh
	@mkdir -p $(@D)
	scripts/render_schematic.sh $* $@

# whole converter at the typical corner
converter: all
	signoff sim $(CONFIG) ramp --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: all tcltest
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
