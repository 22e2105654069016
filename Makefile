PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias ota dac comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists sim test review crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and exits 0 on some failures, so the netlist is checked
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $* ' $@
	grep -q '^\.ends' $@

sim: netlists
	signoff sim signoff/channel.toml channel --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

# runs of the design review that stay outside CI
review: netlists
	review/run.sh

# each block's shortest bench at the crossings of the specification's ranges
crossings: netlists
	review/crossings.sh

clean:
	rm -rf build
