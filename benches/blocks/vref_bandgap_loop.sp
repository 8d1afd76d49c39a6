vref_bandgap loop gain at VBG with a Tian probe

.include @HEADER@
.include @NETLIST@

vsup sup 0 1.5
rsup sup sup2 1
lsup sup2 vref 1n

bib ib_bg 0 i = 1u*tanh(max(v(ib_bg), 0)/0.05)

* the split cell has the amplifier side on vbg and the core resistors on vbgx
xdut vref 0 ib_bg vbg vbgx vref_bandgap_split
vprobe vbg vbgx dc 0 ac 1
iprobe 0 vbg dc 0 ac 0

xfilt vbgx vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test mux path in vbg mode when pad is 1
.param pad=@PAD@
rpad vbgx tpad {pad > 0.5 ? 240k : 1e15}
cpad tpad 0 50p
rtest tpad 0 1g

.control
op
set vbg_op = "$&v(vbg)"
ac dec 40 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let tv = -ac1.v(vbg)/ac1.v(vbgx)
let iload = ac2.i(vprobe)
let ti = (1 - iload)/iload
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180*cph(t)/pi
settype decibel tmag
meas ac ugf_hz when tmag=0 fall=1
meas ac phase_at_ugf find tph when tmag=0 fall=1
let dc_gain_db = tmag[0]
let pm_deg = 180 + phase_at_ugf
if $vbg_op < 1.0
  echo "bg_pm_deg = nan"
else
  echo "bg_pm_deg = $&pm_deg"
end
echo "loop_dc_db = $&dc_gain_db"
echo "vbg_op = $vbg_op"
.endc
.end
