PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vref_lshift vref_bias vref_bandgap vref_filter vref_rldo vref_rldo_core vref_decap vref_testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics sim test clean

all: netlist

netlist: $(NETLISTS)

# xschem keeps state under HOME, so each cell gets a private one to allow parallel make
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	@home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	HOME=$$home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >$$home/log 2>&1; \
	status=$$?; rm -rf $$home; test $$status -eq 0 && test -s $@ && grep -q '^\.subckt $*' $@ \
	  || { echo "netlisting $< failed"; rm -f $@; exit 1; }

# run by hand after editing a generator, since netlist reads the committed schematics
schematics:
	@for cell in $(CELLS); do test ! -f xschem/gen/$$cell.py || $(PYTHON) xschem/gen/$$cell.py || exit 1; done

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: netlist
	signoff sim signoff/zarin_vref.toml system --corner tt --at vdd=2.2 --at temp=27 --at iload=1.5m

test: netlist
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status
