zarin_vref rail rejection
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 dc {vdd} ac 1

* digital neighbour at its full load, ADC reference load
ineighbour vrect 0 20m
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* holds VREF for the short-circuit injection run, open otherwise
chold vref 0 1f

* replicas of one finger of MC (drain at F, past the closed switch) and of
* the fold sink MSK0, on copies of their terminal voltages that load
* nothing, because the drawn leaves are simulated as their extractions,
* where devices are renumbered and cannot be probed
emc_gate mc_gate 0 xh.xdut.xrldo.vset 0 1
emc_source mc_source 0 vref 0 1
emc_drain mc_drain 0 xh.xdut.xrldo.f 0 1
xmc_replica mc_drain mc_gate mc_source mc_source sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
esink_gate sink_gate 0 xh.xdut.xrldo.bn 0 1
esink_drain sink_drain 0 xh.xdut.xrldo.f 0 1
xsink_replica sink_drain sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=110 nf=11
+ ad=15.95 as=19.14 pd=132.76 ps=159.28 nrd=0.0026 nrs=0.0026

.control
* when plain iteration fails, step the sources and then let the fallback run
* the chain long enough to start; gmin stepping is skipped because it drives
* the filter's res_xhigh_po so far that its voltage coefficient overflows
optran 1 0 1 100n 150u 0
save v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.xrldo.g) v(xh.xdut.xrldo.f) v(xh.xdut.xrldo.bn) @m.xmc_replica.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xsink_replica.msky130_fd_pr__nfet_g5v0d10v5[gm]
op
let vref_op = v(vref)
let vbg_op = v(xh.xdut.vbg)
let gate_op = v(xh.xdut.xrldo.g)
let gate_headroom = v(vrect) - gate_op
let mc_vsd = vref_op - v(xh.xdut.xrldo.f)
let mc_margin = mc_vsd - abs(@m.xmc_replica.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let sink_gm = @m.xsink_replica.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "vref_op_v = $&vref_op"
echo "vbg_op_v = $&vbg_op"
echo "gate_v = $&gate_op"
echo "gate_headroom_v = $&gate_headroom"
echo "mc_sat_margin_v = $&mc_margin"

* the operating point is gone once ac runs, so keep what ac needs as variables
set sinkgm = $&sink_gm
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
meas ac rail_10k find vdb(vrect) at=10k
meas ac out_10k find vdb(vref) at=10k
meas ac sink_line find vm(xh.xdut.xrldo.bn) at=13.56meg
let rej_hf = rail_13m56 - out_13m56
let rej_lf = rail_10k - out_10k
* 100 mV peak-to-peak of ripple on the rail
let line_ripple = $sinkgm * sink_line * 0.1 * 1e6
set rej_hf = $&rej_hf
set rej_lf = $&rej_lf
set line_ripple = $&line_ripple

* rail to VREF short-circuit transconductance at 100 kHz: MP's output
* conductance and the pass gate's tracking error, with 1 F holding VREF
alter chold 1
ac lin 1 100k 100k
let injection = vm(vref) * 2 * pi * 100k * 1e3

if $regulating
  echo "rej_13m56_db = $rej_hf"
  echo "rej_10k_db = $rej_lf"
  echo "bias_line_ripple_ua = $line_ripple"
  echo "rail_injection_ms = $&injection"
else
  echo "rej_13m56_db = nan"
  echo "rej_10k_db = nan"
  echo "bias_line_ripple_ua = nan"
  echo "rail_injection_ms = nan"
end
.endc
.end
