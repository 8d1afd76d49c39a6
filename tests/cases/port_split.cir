netlist for a split across a subcircuit boundary
.subckt amp vdd vss out
xout out bias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=1
xrcore out tap vss sky130_fd_pr__res_high_po l=10
cmiller out bias 1p
.ends amp
.subckt top vdd vss out filtered
xamp vdd vss out amp
xfilter out filtered vss lowpass
.ends top
