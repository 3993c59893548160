# ---------------------------------------------------------------------------
# Makefile  budge-proof netlists, sign-off and tests
# ---------------------------------------------------------------------------

CELLS    := bias_bank ota_stage1 ota_stage2 gain_select diff_network
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists schematics function signoff test clean
.DELETE_ON_ERROR:

all: netlists

# schematics from device lists
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/list/%.tcl tools/schgen.tcl
	tclsh tools/schgen.tcl $< $@

# netlists for signoff
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@

# main job: the whole amplifier at the typical corner
function: netlists
	signoff sim signoff/ina.toml function --corner tt

# tests
signoff: netlists
	signoff run signoff/ina.toml

test: netlists
	tclsh tests/all.tcl
	signoff run signoff/ina.toml

clean:
	rm -rf build
