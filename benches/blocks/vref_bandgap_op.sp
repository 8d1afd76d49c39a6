vref_bandgap operating point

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
op
let vbg = v(vbg)
let offset = v(xdut.inp) - v(xdut.inn)
let isup = -i(vsup)
let offset_mv = offset*1000
let isup_ua = isup*1e6
if vbg < 1.0 or vbg > 1.4
  echo "vbg = nan"
  echo "offset_mv = nan"
  echo "isup_ua = nan"
else
  echo "vbg = $&vbg"
  echo "offset_mv = $&offset_mv"
  echo "isup_ua = $&isup_ua"
end
echo "vout1 = $&v(xdut.out1)"
echo "vtail = $&v(xdut.tail)"
echo "vmir = $&v(xdut.mir)"
echo "vinp = $&v(xdut.inp)"
echo "vsu = $&v(xdut.su)"
.endc
.end
