vref_rldo and vref_decap under a small ADC load step, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/vref_rldo.spice

* vbg_op and ibandgap from the bandgap deck, iload the ADC's full load,
* load_step at step_time and the run's length step_stop as in the model's
* own step testbench
.include inputs.spice

* rail through the shared 1 ohm and 1 nH, neighbour at full load
vsrc src 0 dc {vdd} ac 0
rsrc src rail_mid 1
lsrc rail_mid vrect 1n
ineighbour vrect 0 20m

* bias cell enabled
venr enr vrect 0
venrb enrb 0 0
vbias vrect bias_rail 0
xbias bias_rail 0 enr enrb ib_bg ib_ota vref_bias

* The bandgap is left out, so its input diode (xm8 of vref_bandgap, at its
* own size) takes IB_BG from VREF at 1.5 V.
vbg_diode bg_diode 0 1.5
xdbg ib_bg ib_bg bg_diode bg_diode sky130_fd_pr__pfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* RLDO and decoupling with VFILT held, the ADC's load stepped with a 1 ns edge
vfilt vfilt 0 {vbg_op}
xrldo vrect 0 enr enrb vfilt ib_ota vref vref_rldo
xdecap vref 0 vref_decap
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)
ibandgap vref 0 {ibandgap}
istep vref 0 pwl(0 0 {step_time} 0 {step_time + 1n} {load_step})
.nodeset v(vref)=1.5

* at the default reltol, source stepping can stop with VREF 0.3 mV from
* where it settles, and the record then drifts through the step
.options reltol=1e-4
.tran 5n {step_stop} 0 5n

.control
optran 1 0 1 100n 150u 0
save v(vref)
run
let vref_start = v(vref)[0]
echo "vref_start = $&vref_start"
wrdata rldo_step.txt v(vref)
.endc
.end
