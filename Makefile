KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := remtap_preamp remtap_latch remtap_ladder remtap_bias remtap_clkbuf
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
COSIM := build/cosim/remtap_encoder
CONFIG := signoff/remtap.toml

.PHONY: all netlists cosim converter test tcltest signoff pending clean

all: netlists cosim

netlists: $(SCHEMATICS)

cosim: $(COSIM)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/schematic/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $(notdir $<)
	@test -s $@ && grep -q '^\.subckt $*' $@

$(COSIM): rtl/remtap_encoder.sv sim/remtap_encoder_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s remtap_encoder_cosim -o $@ $^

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
