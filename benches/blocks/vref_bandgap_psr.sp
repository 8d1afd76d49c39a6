vref_bandgap line sensitivity and supply rejection

vsup sup 0 dc 1.5 ac 1
rsup sup sup2 1
lsup sup2 vref 1n

bib ib_bg 0 i = 1u*tanh(max(v(ib_bg), 0)/0.05)

xdut vref 0 ib_bg vbg vref_bandgap
xfilt vbg vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

rpad vbg tpad 240k
cpad tpad 0 50p
rtest tpad 0 1g

.control
op
set vbg_op = "$&v(vbg)"

dc vsup 1.4 1.6 0.01
let vbg_sweep = v(vbg)
let line = (vbg_sweep[20] - vbg_sweep[0])/0.2*1000
set line_mv_per_v = "$&line"

ac lin 1 10k 10k
let rej = -db(v(vbg))
set rej_10k_db = "$&rej"
ac lin 1 13.56meg 13.56meg
let rej = -db(v(vbg))
let rej_filt = -db(v(vfilt))
set rej_13m56_db = "$&rej"
set rej_filt_13m56_db = "$&rej_filt"

if $vbg_op < 1.0
  echo "line_mv_per_v = nan"
else
  echo "line_mv_per_v = $line_mv_per_v"
end
echo "rej_10k_db = $rej_10k_db"
echo "rej_13m56_db = $rej_13m56_db"
echo "rej_filt_13m56_db = $rej_filt_13m56_db"
.endc
.end
