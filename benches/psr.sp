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

.control
* when plain iteration fails, step the sources and then let the fallback run
* the chain long enough to start; gmin stepping is skipped because it drives
* the filter's res_xhigh_po so far that its voltage coefficient overflows
optran 1 0 1 100n 150u 0
save v(vref) v(vrect) v(xh.xdut.vbg) v(xh.xdut.xrldo.g) v(xh.xdut.xrldo.f) v(xh.xdut.xrldo.bn) @m.xh.xdut.xrldo.xaux.xmlr.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xh.xdut.xrldo.xaux.xmb2.msky130_fd_pr__nfet_g5v0d10v5[gm]
op
let vref_op = v(vref)
let vbg_op = v(xh.xdut.vbg)
let gate_op = v(xh.xdut.xrldo.g)
let gate_headroom = v(vrect) - gate_op
let mc_vsd = vref_op - v(xh.xdut.xrldo.f)
* mlr is a replica of mc at the same gate and source, so it shares mc's vdsat
let mc_margin = mc_vsd - abs(@m.xh.xdut.xrldo.xaux.xmlr.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
* the fold sink msk0 (core) mirrors the sink diode mb2 (aux) at 110/4, both 2 um long
let sink_gm = @m.xh.xdut.xrldo.xaux.xmb2.msky130_fd_pr__nfet_g5v0d10v5[gm] * 27.5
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
