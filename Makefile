export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LEAVES := vco_pair vco_varactor vco_bank vco_tail vco_buffer vco_gatebias div2_latch div2_clock div2_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/div2.spice

.PHONY: all netlist sim test clean layout merged layout-png plots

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

# the drawn core's schematic: its leaves with the .subckt and .ends lines that xschem comments out
build/netlist/vco_core.spice: build/netlist/vco_pair.spice build/netlist/vco_varactor.spice build/netlist/vco_bank.spice cells/vco_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^) > $@
	cat cells/vco_core.spice >> $@

# the divider's schematic: its leaves the same way, and the hand-written level above them
build/netlist/div2.spice: build/netlist/div2_latch.spice build/netlist/div2_clock.spice build/netlist/div2_bias.spice cells/div2.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^) > $@
	cat cells/div2.spice >> $@

# Magic reads a stale .mag of a former run in place of the cell it is told to draw, so each cell's folder
# starts empty; Magic writes rppd without EXTBlock, which the second step adds
DRAWN := vco_core vco_buffer div2
layout: $(DRAWN:%=build/layout/%.gds) build/netlist/vco_core.spice

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/rppd_extblock.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*_magic.gds || { tail build/layout/$*/magic.log; exit 1; }
	$(PYTHON_EXE) layout/rppd_extblock.py build/layout/$*/$*_magic.gds $@

# The macro's benches run each drawn cell's extraction with its parallel fingers folded into one device.
# signoff extract refuses a layout that does not match its schematic, so this target is apart from layout,
# which a planted layout fault on the cell alone must still build.
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

layout-png: doc/vco_core.png doc/vco_buffer.png doc/div2.png

doc/vco_core.png: build/layout/vco_core.gds layout/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=700 -rd height=1700 -r layout/layout_png.py

doc/vco_buffer.png: build/layout/vco_buffer.gds layout/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=1000 -rd height=720 -r layout/layout_png.py

doc/div2.png: build/layout/div2.gds layout/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=1600 -rd height=500 -r layout/layout_png.py

# The datasheet's plots, from the run folders of a whole signoff run of the macro (RUN) and the drawn core.
RUN ?= build/signoff/portlotrim
plots: doc/vco_core.png doc/vco_buffer.png
	python3 doc/plots.py $(RUN)

sim: netlist layout merged
	signoff sim signoff/portlotrim.toml osc --corner tt

test: netlist
	python3 -m pytest -q tests

clean:
	rm -rf build

.PHONY: rules
rules:
	$(PYTHON_EXE) layout/rules.py build/layout/vco_core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/vco_buffer.gds --no-well
	$(PYTHON_EXE) layout/rules.py build/layout/div2.gds --no-top-metal

# Four runs of two ngspice workers each fill eight cores.
.PHONY: trim-mismatch
trim-mismatch: netlist layout merged
	@status=0; \
	TRIM_WORKERS=2 signoff sim signoff/portlotrim.toml trim --corner tt,ss,ff --samples 10 -j 4 \
	  --out build/trim_mismatch || status=1; \
	python3 benches/trim_spread.py build/trim_mismatch || status=1; \
	exit $$status

# The prescaler's smallest input swing from 4 to 16 GHz and its self-oscillation frequency, and their plot.
.PHONY: prescaler-curve
prescaler-curve: netlist
	signoff sim benches/prescaler_curve.toml prescaler_curve --corner tt,ss,ff --samples 0 -j 3 \
	  --out build/prescaler_curve
	python3 doc/prescaler_curve.py build/prescaler_curve

# Each block's shortest bench at the crossings of the supply, temperature and passive corners, and the model
# bench at ss, 1.08 V and 85 C, where the phase noise is worst.
.PHONY: crossings
crossings: netlist layout merged
	@status=0; \
	signoff sim benches/crossings.toml tail buffer bandcap osc --samples 0 -j 4 --out build/crossings || status=1; \
	signoff sim benches/crossings.toml model --corner ss_hot --samples 0 --out build/crossings_model || status=1; \
	exit $$status
