vref_filter transfer and input admittance for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* vbg_op from the bandgap deck
.include inputs.spice

vin vbg 0 dc {vbg_op} ac 1
xfilter vbg vfilt 0 vref_filter

.control
save v(vfilt) i(vin)
ac dec 20 10 200meg
wrdata filter.txt v(vfilt) i(vin)
.endc
.end
