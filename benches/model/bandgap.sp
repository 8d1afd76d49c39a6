vref_bandgap against temperature, supply, rail and load for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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

* The RLDO is left out, so its input diode (xmo0 of vref_rldo_aux, at its
* own size) takes IB_OTA from the rail.
vota vrect ota_diode 0
xdota ib_ota ib_ota ota_diode ota_diode sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bandgap from VREF held at 1.5 V, loaded by the filter and the idle test mux
* with the pad's 1 Gohm and 50 pF
vsup vref 0 dc 1.5 ac 0
iinj 0 vbg dc 0 ac 0
xbandgap vref 0 ib_bg vbg vref_bandgap
xfilter vbg vfilt 0 vref_filter
xmux vrect 0 0 0 vbg vref tpad vref_testmux
rpad tpad 0 1g
cpad tpad 0 50p
.nodeset v(vbg)=1.237

.control
save v(vbg) v(vrect) i(vsup)
dc temp 0 85 5
wrdata bandgap_temp.txt v(vbg)

op
let vbg_op = v(vbg)
let supply_current = -i(vsup)
let rail_op = v(vrect)
echo "rail_op = $&rail_op"
echo "vbg_op = $&vbg_op"
echo "supply_current = $&supply_current"

* VBG against VREF, against the rail (through the bias current), and its
* output impedance from a current into VBG
alter @vsup[acmag]=1
ac dec 20 10 200meg
wrdata bandgap_supply.txt v(vbg)
alter @vsup[acmag]=0
alter @vsrc[acmag]=1
ac dec 20 10 200meg
wrdata bandgap_rail.txt v(vbg) v(vrect)
alter @vsrc[acmag]=0
alter @iinj[acmag]=1
ac dec 20 10 200meg
wrdata bandgap_rout.txt v(vbg)
.endc
.end
