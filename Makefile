PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := vref_lshift vref_bias vref_bandgap vref_filter vref_rldo_core vref_rldo_aux vref_decap vref_testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: all netlist layout plot sim test crossings extra curves clean

all: netlist layout

netlist: $(NETLISTS) build/netlist/vref_testctl.spice

# xschem keeps state under HOME, so each cell gets a private one to allow parallel make
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	@home=$$(mktemp -d) && mkdir -p $$home/.xschem && \
	HOME=$$home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >$$home/log 2>&1; \
	status=$$?; rm -rf $$home; test $$status -eq 0 && test -s $@ && grep -q '^\.subckt $*' $@ \
	  || { echo "netlisting $< failed"; rm -f $@; exit 1; }

# the controller's gates, from the same synthesis script as the flow bench. TMPDIR is
# set because Yosys's abc hangs under a long one
build/netlist/vref_testctl.spice: rtl/vref_testctl.sv flow/synth.tcl tools/verilog_to_spice.py
	@mkdir -p build/netlist
	@TMPDIR=/tmp LIBERTY=$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib RTL=$< NETLIST=build/netlist/vref_testctl.v \
	  yosys -q -l build/netlist/vref_testctl.log -c flow/synth.tcl >/dev/null 2>&1 \
	  || { echo "synthesis of $< failed, see build/netlist/vref_testctl.log"; exit 1; }
	@$(PYTHON) tools/verilog_to_spice.py build/netlist/vref_testctl.v $(HD)/spice/sky130_fd_sc_hd.spice $@

LAYOUTS := build/layout/vref_rldo_core.gds build/layout/vref_rldo_aux.gds

layout: $(LAYOUTS)

# one script draws both RLDO leaves. magic writes the generated device cells into its
# working folder, so it runs in an empty one
$(LAYOUTS) &: layout/vref_rldo.tcl
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vref_rldo.tcl \
	  >magic.log 2>&1 </dev/null; test -s vref_rldo_core.gds && test -s vref_rldo_aux.gds \
	  || { echo "layout script failed, see build/layout/magic.log"; exit 1; }

plot: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py doc/vref_rldo_core.png $(LAYOUTS)

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

sim: netlist layout
	signoff sim signoff/zarin_vref.toml system --corner tt --at vdd=2.2 --at temp=27 --at iload=1.5m

# the project tests run from their own environment, so a fresh machine needs nothing installed
VENV := build/venv

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy

test: netlist layout $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# crossings of the ranges that the sign-off corners leave out; outside CI
CROSSINGS := ss_cold_high_rail ff_hot_low_rail ff_high_rc ss_low_rc

crossings: netlist layout
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml bias_start lshift_por testmux_pad bg_op filter_step \
	    --corner $$corner --out build/crossings/$$corner-blocks || status=1; \
	  signoff sim benches/crossings.toml psr loadstep system \
	    --corner $$corner --at iload=0,1.5m --out build/crossings/$$corner-chain || status=1; \
	done; exit $$status

# figures with no row: the ADC load step at every corner, rejection by band and
# each block's supply current at typical
extra: netlist layout
	@status=0; for corner in tt ss ff; do \
	  signoff sim benches/extra.toml adcstep --corner $$corner --out build/extra/adcstep-$$corner || status=1; \
	done; \
	signoff sim benches/extra.toml bands --corner tt --at iload=1.5m --out build/extra/bands || status=1; \
	signoff sim benches/extra.toml budget --corner tt --at vdd=2.2,2.5 --at temp=27,85 --at iload=0,1.5m --out build/extra/budget || status=1; \
	exit $$status

# the datasheet's curves: sweeps and waveforms outside CI, drawn with matplotlib
# from its own environment
PLOTVENV := build/venv-plot

$(PLOTVENV)/bin/python:
	$(PYTHON) -m venv $(PLOTVENV)
	$(PLOTVENV)/bin/pip install -q matplotlib

curves: netlist layout $(PLOTVENV)/bin/python
	@rm -rf build/curves
	@status=0; for corner in tt ss ff; do \
	  signoff sim benches/curves.toml rejection temperature --corner $$corner --at iload=1.5m \
	    --out build/curves/$$corner || status=1; \
	  signoff sim benches/curves.toml off --corner $$corner --out build/curves/$$corner-off || status=1; \
	done; \
	signoff sim benches/curves.toml loadstep startup --corner ss --at iload=1.5m --out build/curves/ss-wave || status=1; \
	signoff sim benches/curves.toml noise --corner tt --at iload=0,1.5m --out build/curves/tt-noise || status=1; \
	test $$status -eq 0
	$(PLOTVENV)/bin/python doc/curves.py build/curves doc
