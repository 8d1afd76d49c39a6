vref_bias start-up delay and output currents for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* rail through the shared 1 ohm and 1 nH, neighbour at full load
vsrc src 0 dc {vdd} ac 0
rsrc src rail_mid 1
lsrc rail_mid vrect 1n
ineighbour vrect 0 20m

* ENR follows the rail from 1 us with a 1 ns edge, as from the level shifter
benr enr 0 v = v(vrect) * min(max((time - 1u) / 1n, 0), 1)
benrb enrb 0 v = v(vrect) - v(enr)

vbias vrect bias_rail 0
xbias bias_rail 0 enr enrb ib_bg ib_ota vref_bias

* The RLDO and the bandgap are left out, so their input diodes load the two
* outputs here: xmo0 of vref_rldo_aux from the rail and xm8 of vref_bandgap
* from VREF at 1.5 V, at their own sizes.
vota vrect ota_diode 0
xdota ib_ota ib_ota ota_diode ota_diode sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbg_diode bg_diode 0 1.5
xdbg ib_bg ib_bg bg_diode bg_diode sky130_fd_pr__pfet_01v8 w=28 l=1 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

.control
save i(vbias) i(vbg_diode) i(vota)
tran 2n 15u 0 2n
meas tran ota_final avg i(vota) from=13u to=15u
meas tran bg_final avg i(vbg_diode) from=13u to=15u
meas tran rail_final avg i(vbias) from=13u to=15u
let ninety = 0.9 * ota_final
meas tran on_time when i(vota)=ninety cross=last
let delay = on_time - 1u
let bg = -bg_final
echo "start_delay = $&delay"
echo "ib_bg = $&bg"
echo "ib_ota = $&ota_final"
echo "bias_rail = $&rail_final"
.endc
.end
