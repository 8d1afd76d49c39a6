PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := vref_lshift vref_bias vref_bandgap vref_filter vref_rldo_core vref_rldo_aux vref_decap vref_testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout plot sim test clean

all: netlist layout

netlist: $(NETLISTS)

# xschem keeps state under HOME, so each cell gets a private one to allow parallel make
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	@home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	HOME=$$home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >$$home/log 2>&1; \
	status=$$?; rm -rf $$home; test $$status -eq 0 && test -s $@ && grep -q '^\.subckt $*' $@ \
	  || { echo "netlisting $< failed"; rm -f $@; exit 1; }

layout: build/layout/vref_rldo_core.gds

# magic writes the generated device cells into its working folder, so it runs in an empty one
build/layout/vref_rldo_core.gds: layout/vref_rldo_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vref_rldo_core.tcl \
	  >magic.log 2>&1 </dev/null; test -s vref_rldo_core.gds \
	  || { echo "layout script failed, see build/layout/magic.log"; exit 1; }

plot: build/layout/vref_rldo_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/vref_rldo_core.png

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: netlist
	signoff sim signoff/zarin_vref.toml system --corner tt --at vdd=2.2 --at temp=27 --at iload=1.5m

test: netlist layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status
