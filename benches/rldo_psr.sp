vref_rldo rail rejection, the drawn RLDO fed from sources
.include $ROOT/spice/vref_rldo.spice

* rail from the rectifier through the shared 1 ohm and 1 nH, neighbour at full load
vsrc src 0 dc {vdd} ac 1
rrail src rail_mid 1
lrail rail_mid vrect 1n
ineighbour vrect 0 20m

* what is not the RLDO comes from sources whose values were read by
* benches/blocks/vref_rldo_sources.sp (signoff sim benches/blocks/rldo.toml
* sources) at each corner over 1.9 and 2.5 V and 0 and 85 C, on the
* schematics of vref_bias and vref_lshift as they are at 2ef592e

* enable from the level shifter through its highest output resistance,
* 16.3 k high and 10.1 k low (ss, 1.9 V, 85 C)
renr vrect enr 16.3k
renrb enrb 0 10.1k

* ota line from the bias cell as a norton source. The sink is 1.06 uA, the
* most that the cell gives at 0 C (ff, 1.9 V), where this row is at its
* worst: rejection falls by about 0.3 dB from 0.81 to 1.36 uA, and a point
* at 85 C with the cell's own 1.36 uA still reads above that worst point.
* The output resistance is the lowest, 59 Mohm (ff, 1.9 V, 85 C), and the
* ripple current is the largest, 1.79 uA per volt of rail (ff, 2.5 V, 0 C),
* at its phase of -80 degrees (-76 to -85). That source is flat with
* frequency, so this deck reads 13.56 MHz only.
iota ib_ota 0 1.06u
rota ib_ota 0 59meg
iripple ib_ota 0 dc 0 ac 1.79u -80

* filtered reference from a source at the bandgap's voltage through the
* filter's resistor and capacitors
vbg vbg 0 1.2375
xrfilt vfilt vbg 0 sky130_fd_pr__res_xhigh_po w=0.69 l=100
xcfilt1 vfilt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt2 vfilt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt3 vfilt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt4 vfilt 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xrldo vrect 0 enr enrb vfilt ib_ota vref vref_rldo

* decoupling at the sizes of vref_decap: five gate and five mim units
xgate1 0 vref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=50000 nf=5000
+ ad=7250 as=7252.9 pd=51450 ps=51470.58 nrd=5.8e-6 nrs=5.8e-6
xgate2 0 vref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=50000 nf=5000
+ ad=7250 as=7252.9 pd=51450 ps=51470.58 nrd=5.8e-6 nrs=5.8e-6
xgate3 0 vref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=50000 nf=5000
+ ad=7250 as=7252.9 pd=51450 ps=51470.58 nrd=5.8e-6 nrs=5.8e-6
xgate4 0 vref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=50000 nf=5000
+ ad=7250 as=7252.9 pd=51450 ps=51470.58 nrd=5.8e-6 nrs=5.8e-6
xgate5 0 vref 0 0 sky130_fd_pr__nfet_01v8 l=1 w=50000 nf=5000
+ ad=7250 as=7252.9 pd=51450 ps=51470.58 nrd=5.8e-6 nrs=5.8e-6
xmim1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xmim2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xmim3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xmim4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
xmim5 vref 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* adc reference load
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.nodeset v(vref)=1.5 v(vfilt)=1.2375

.control
* when plain iteration fails, step the sources and then let the fallback run
* long enough to start; gmin stepping is skipped because it drives the
* filter's res_xhigh_po so far that its voltage coefficient overflows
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

* the fallback keeps the state where its transient stopped, so run on from
* that point and refuse it if VREF still moves by more than 1 mV
tran 100n 10u
let op_drift = abs(v(vref)[length(v(vref)) - 1] - v(vref)[0]) * 1000
echo "op_drift_mv = $&op_drift"
if op_drift gt 1
  set regulating = 0
end

ac dec 20 1k 100meg
meas ac rail_13m56 find vdb(vrect) at=13.56meg
meas ac out_13m56 find vdb(vref) at=13.56meg
let rej_hf = rail_13m56 - out_13m56
if $regulating
  echo "rej_13m56_db = $&rej_hf"
else
  echo "rej_13m56_db = nan"
end
.endc
.end
