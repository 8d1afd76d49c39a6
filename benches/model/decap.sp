vref_decap admittance for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* vref_op from the RLDO deck
.include inputs.spice

vd vref 0 dc {vref_op} ac 1
xdecap vref 0 vref_decap

.control
save i(vd)
ac dec 20 10 200meg
wrdata decap.txt i(vd)
.endc
.end
