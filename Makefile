# novcorr receive macro

SHELL := /bin/bash
CELLS := vga autocorr crosscorr comparator comparator_trim refgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/novcorr.toml

export PDK ?= ihp-sg13g2

.PHONY: all netlist clean

all: netlist

# NETLISTS
netlist: $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@test -f "$(XSCHEMRC)" || { echo "error: kit xschemrc not found under PDK_ROOT" >&2; exit 1; }
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build
