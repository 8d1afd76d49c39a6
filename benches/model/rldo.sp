vref_rldo admittances with VREF held, for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/vref_rldo.spice

* vbg_op and ibandgap (the bandgap's supply current) from the bandgap deck,
* iload the ADC's full load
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

* RLDO with VFILT at the bandgap's operating point, VREF loaded by the ADC
* and the bandgap's supply current
vfilt vfilt 0 dc {vbg_op} ac 0
vrldo vrect rldo_rail 0
xrldo rldo_rail 0 enr enrb vfilt ib_ota vref vref_rldo
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)
ibandgap vref 0 {ibandgap}

* 1 F holds VREF for AC and leaves it free at DC
chold vref hold 1
vhold hold 0 dc 0 ac 0
.nodeset v(vref)=1.5

* at the default reltol, source stepping can stop with VREF 0.3 mV from
* where it settles
.options reltol=1e-4

.control
optran 1 0 1 100n 150u 0
save v(vref) v(vrect) i(vhold) i(vfilt) i(vrldo) i(vbias)
op
let vref_op = v(vref)
let vrect_op = v(vrect)
let rldo_rail = i(vrldo)
let bias_rail = i(vbias)
echo "vref_op = $&vref_op"
echo "vrect_op = $&vrect_op"
echo "rldo_rail = $&rldo_rail"
echo "bias_rail = $&bias_rail"

* the fallback keeps the state where its transient stopped, so run on and
* report how far VREF still moves, with the hold released because 1 F would
* keep VREF where it started
alter chold 1f
tran 100n 10u
let drift = abs(v(vref)[length(v(vref)) - 1] - v(vref)[0])
echo "op_drift = $&drift"
alter chold 1

* rail, VREF and VFILT each driven alone
alter @vsrc[acmag]=1
ac dec 20 10 200meg
wrdata rldo_rail.txt v(vrect) v(vref) i(vhold) i(vfilt)
alter @vsrc[acmag]=0
alter @vhold[acmag]=1
ac dec 20 10 200meg
wrdata rldo_output.txt v(vrect) v(vref) i(vhold) i(vfilt)
alter @vhold[acmag]=0
alter @vfilt[acmag]=1
ac dec 20 10 200meg
wrdata rldo_reference.txt v(vrect) v(vref) i(vhold) i(vfilt)
.endc
.end
