vref_bandgap drift over 0 to 85 C

* supply through a small source impedance
vsup sup 0 1.5
rsup sup sup2 1
lsup sup2 vref 1n

* stand-in for the bias block sink, collapses below 0.1 V
bib ib_bg 0 i = 1u*tanh(max(v(ib_bg), 0)/0.05)

xdut vref 0 ib_bg vbg vref_bandgap
xfilt vbg vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test mux in vbg mode
rpad vbg tpad 240k
cpad tpad 0 50p
rtest tpad 0 1g

.control
dc temp 0 85 5
let vbg = v(vbg)
let vmax = maximum(vbg)
let vmin = minimum(vbg)
let vmid = mean(vbg)
let tc_ppm = (vmax - vmin)/(vmid*85)*1e6
let vbg0 = vbg[0]
let vbg27 = vbg[5]
let vbg85 = vbg[17]
if vmin < 1.0
  echo "tc_ppm = nan"
else
  echo "tc_ppm = $&tc_ppm"
end
echo "vbg_0c = $&vbg0"
echo "vbg_25c = $&vbg27"
echo "vbg_85c = $&vbg85"
echo "vbg_mean = $&vmid"
.endc
.end
