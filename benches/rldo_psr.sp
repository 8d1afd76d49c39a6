vref_rldo rail rejection with the drawn core
.include $ROOT/spice/vref_rldo.spice

* rail from the rectifier through the shared 1 ohm and 1 nH, neighbour at full load
vsrc src 0 dc {vdd} ac 1
rrail src rail_mid 1
lrail rail_mid vrect 1n
ineighbour vrect 0 20m

* enable and bias
vdig vdig 0 {vdig}
ven en 0 {vdig}
xshift vrect vdig 0 en enr enrb porb vref_lshift
xbias vrect 0 enr enrb ib_bg ib_ota vref_bias

* the bandgap's bias input diode, supplied from vref as in the chain
xbgdiode ib_bg ib_bg vref vref sky130_fd_pr__pfet_01v8 l=1 w=28 nf=4
+ ad=4.06 as=5.075 pd=31.16 ps=38.95 nrd=0.0104 nrs=0.0104

* filtered reference from a source at the bandgap's voltage
vbg vbg 0 1.2375
xfilter vbg vfilt 0 vref_filter

xrldo vrect 0 enr enrb vfilt ib_ota vref vref_rldo
xdecap vref 0 vref_decap
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.nodeset v(enr)={vdd} v(enrb)=0 v(vref)=1.5 v(vfilt)=1.2375

.control
* when plain iteration fails, step the sources and then let the fallback run
* the chain long enough to start; gmin stepping is skipped because it drives
* the filter's res_xhigh_po so far that its voltage coefficient overflows
optran 1 0 1 100n 150u 0
save v(vref) v(vrect) v(xrldo.g) v(xrldo.vset)
op
let vref_op = v(vref)
let gate_op = v(xrldo.g)
let gate_headroom = v(vrect) - gate_op
let vset_op = v(xrldo.vset)
echo "vref_op_v = $&vref_op"
echo "gate_v = $&gate_op"
echo "gate_headroom_v = $&gate_headroom"
echo "vset_v = $&vset_op"

* the operating point is gone once ac runs, so keep the verdict as a variable
set regulating = 0
if abs(vref_op / 1.5 - 1) lt 0.03
  set regulating = 1
end

ac dec 20 1k 100meg
meas ac rail_13m56 find vdb(vrect) at=13.56meg
meas ac out_13m56 find vdb(vref) at=13.56meg
meas ac rail_10k find vdb(vrect) at=10k
meas ac out_10k find vdb(vref) at=10k
let rej_hf = rail_13m56 - out_13m56
let rej_lf = rail_10k - out_10k
if $regulating
  echo "rej_13m56_db = $&rej_hf"
  echo "rej_10k_db = $&rej_lf"
else
  echo "rej_13m56_db = nan"
  echo "rej_10k_db = nan"
end
.endc
.end
