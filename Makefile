export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := vco_pair vco_varactor vco_bank vco_tail vco_buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist sim test clean

all: netlist

netlist: $(NETLISTS)

# vco_bank and vco_tail are typed out by their scripts
xschem/%.sch: xschem/%.py
	python3 $<

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@

sim: netlist
	signoff sim signoff/portlotrim.toml osc --corner tt

test: netlist
	python3 -m pytest -q tests

clean:
	rm -rf build
