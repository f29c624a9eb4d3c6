# novcorr receive macro

SHELL := /bin/bash
CELLS := vga autocorr crosscorr comparator comparator_trim refgen
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/novcorr.toml
CORNERS := tt ss_cold ff_hot
CORNER ?= tt
GAIN ?= 3
SEED ?= 1

export PDK ?= ihp-sg13g2

CROSSED_CORNERS := ss_hot,ff_cold,ff_low_hot,ff_wcs,ss_bcs
CROSSED_BENCHES := vga_ac ota_loop startup track cmp ber
CROSSED_JOBS ?= 6

.PHONY: all netlist sim sweep-dt trim crossed test check-corner check-gain check-seed clean

all: netlist

# NETLISTS
netlist: $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@test -f "$(XSCHEMRC)" || { echo "error: the kit's xschemrc is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

benches/prbs64.inc: tcl/gen_stimulus.tcl tcl/stimulus.tcl
	tclsh tcl/gen_stimulus.tcl

# ARGUMENT CHECKS
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: unknown corner '$(CORNER)' (one of: $(CORNERS))" >&2; exit 2;; esac

check-gain:
	@case "$(GAIN)" in 0|1|2|3) ;; *) echo "error: gain code '$(GAIN)' is not 0, 1, 2 or 3" >&2; exit 2;; esac

check-seed:
	@[[ "$(SEED)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: seed '$(SEED)' is not a positive integer" >&2; exit 2; }

# ACCEPTANCE RUNS
sim: check-corner check-gain netlist
	signoff sim $(CONFIG) sim --corner $(CORNER) --at gain=$(GAIN)

sweep-dt: check-corner netlist
	signoff sim $(CONFIG) dt --corner $(CORNER)

trim: check-corner check-seed netlist
	tclsh tcl/trim_run.tcl $(CORNER) $(SEED)

# CROSSED CORNERS
# Each block's shortest bench once at the corners that the locked ones do not
# cross, outside CI. A row missed here is printed, and make fails after the table.
crossed: netlist
	status=0; signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  --samples 0 -j $(CROSSED_JOBS) --out build/crossed > build/crossed.log 2>&1 || status=$$?; \
	tclsh tcl/crossed.tcl build/crossed; \
	echo "signoff sim exited with $$status, log in build/crossed.log"; exit $$status

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
