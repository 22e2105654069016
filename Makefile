PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias ota dac comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PLOTS_VENV := build/plots-venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
PLOTS_CORES ?= 3
HELD := build/plots/held/spec

.PHONY: all netlists layout extracted wires layout-checks plot plots sim test review crossings overload clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and exits 0 on some failures, so the netlist is checked
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $* ' $@
	grep -q '^\.ends' $@

# Magic exits 0 after a script error, so the GDS is removed first and its log is checked.
DRAWN := integrator comparator bias clamp channel
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	! grep -n "Error" build/layout/$*.log
	test -s $@

# the channel macro places the drawn leaves
build/layout/channel.gds: build/layout/integrator.gds build/layout/comparator.gds build/layout/bias.gds \
  build/layout/clamp.gds

# Magic's extraction through signoff, which refuses a configuration whose merged netlist is missing,
# so that entry is emptied for the run; then the parallel transistors merged
extracted: build/extracted/integrator_merged.spice build/extracted/bias_merged.spice build/extracted/channel_merged.spice

build/extracted/integrator.spice: build/layout/integrator.gds $(NETLISTS) spice/integrator.spice
	rm -f $@
	signoff extract -D merged= signoff/integrator.toml integrator
	test -s $@

build/extracted/bias.spice: build/layout/bias.gds build/xschem/bias.spice
	rm -f $@
	signoff extract -D merged= signoff/bias.toml bias
	test -s $@

build/extracted/channel.spice: build/layout/channel.gds $(NETLISTS) spice/macro.spice spice/integrator.spice \
  spice/clamp.spice
	rm -f $@
	signoff extract -D merged= signoff/macro.toml channel
	test -s $@

build/extracted/%_merged.spice: build/extracted/%.spice layout/merge.py
	rm -f $@
	$(PYTHON) layout/merge.py $< $@

# the capacitance that the macro's wiring adds between the channel's nets, for the channel's own netlist
wires: extracted
	signoff extract signoff/comparator.toml comparator
	signoff extract signoff/clamp.toml clamp
	$(PYTHON) -m layout.wires build/extracted/channel.spice spice/macro.spice build/extracted/integrator.spice \
	  build/extracted/bias.spice build/extracted/comparator.spice build/extracted/clamp.spice

# the DAC roles' centroids on the flat extraction, the tap rings of every drawn block on its GDS, and Magic's
# antenna check on every drawn cell, which signoff does not make
layout-checks: build/layout/integrator_flat.ext layout
	$(PYTHON) layout/centroid.py build/layout/integrator_flat.ext
	$(KLAYOUT_PYTHON) layout/rings.py build/layout/integrator.gds
	$(KLAYOUT_PYTHON) layout/rings.py --no-deep-nwell build/layout/comparator.gds
	$(KLAYOUT_PYTHON) layout/rings.py build/layout/bias.gds
	$(KLAYOUT_PYTHON) layout/rings.py --no-deep-nwell build/layout/clamp.gds
	$(PYTHON) layout/antenna.py $(DRAWN)

build/layout/integrator_flat.ext: build/layout/integrator.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/layout/extract.log 2>&1 < /dev/null
	! grep -n "Error" build/layout/extract.log
	test -s $@

plot: doc/integrator_layout.png doc/channel_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PLOT_PYTHON) layout/plot.py $< $@

# datasheet curves from the project's own runs at tt; CI does not run them
$(PLOTS_PYTHON):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q matplotlib numpy

plots: netlists layout extracted $(PLOTS_PYTHON)
	signoff sim signoff/channel.toml ota noise bulk --corner tt -j $(PLOTS_CORES) --out build/plots/held
	$(PLOTS_PYTHON) -m plot.loop $(HELD)/ota/tt doc/loop_gain.png --corner tt --netlist "extracted core"
	$(PLOTS_PYTHON) -m plot.noise $(HELD)/noise/tt doc/input_noise.png --corner tt --netlist "extracted core"
	$(PLOTS_PYTHON) -m plot.bulk $(HELD)/bulk/tt doc/bulk_transfer.png --corner tt --netlist "extracted core"
	signoff sim signoff/channel.toml inl --corner tt --out build/plots/inl
	$(PLOTS_PYTHON) -m plot.inl build/plots/inl/spec/inl/tt/inl.dat doc/model_inl.png --corner tt --netlist model

sim: netlists layout extracted
	signoff sim signoff/channel.toml channel --corner tt

test: netlists layout extracted layout-checks
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# runs of the design review that stay outside CI
review: netlists layout extracted
	review/run.sh

# each block's shortest bench at the crossings of the specification's ranges
crossings: netlists layout extracted
	review/crossings.sh

# the overload bench at ss, ff and ss with cap low, three cores for about 27 minutes
overload: netlists layout extracted
	review/overload.sh

clean:
	rm -rf build
