vref_bandgap escape from its low state

.param hold=1.3
.param start=0.45

* supply held at the rldo floor, where the chain sits while the bandgap is low
vsup sup 0 {hold}
rsup sup sup2 1
lsup sup2 vref 1n

bib ib_bg 0 i = 1u*tanh(max(v(ib_bg), 0)/0.05)

xdut vref 0 ib_bg vbg vref_bandgap
xfilt vbg vfilt 0 vref_filter
xgate 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

rpad vbg tpad 240k
cpad tpad 0 50p
rtest tpad 0 1g

* held start: the operating point is solved with vbg and out1 where source
* stepping left the chain (m7 off), and both are let go at time zero
.ic v(vbg)={start} v(xdut.out1)=0.9

.control
save v(vbg) v(xdut.su) i(vsup)
set worst = 0
set stuck = 0
foreach vbg_start 0.40 0.45 0.50 0.55 0.60
  alterparam start = $vbg_start
  reset
  tran 10n 60u 0 50n
  let vbg_ic = v(vbg)[0]
  let su_ic = v(xdut.su)[0]
  let leave = 0
  meas tran leave when v(vbg)=1.1 rise=1
  let leave_us = leave * 1e6
  if leave_us gt 0
    echo "start $vbg_start vbg_at_0 $&vbg_ic su_at_0 $&su_ic leave_us $&leave_us"
    if leave_us gt $worst
      set worst = "$&leave_us"
    end
  else
    echo "start $vbg_start vbg_at_0 $&vbg_ic su_at_0 $&su_ic still low at 60 us"
    set stuck = 1
  end
end

* start-up released and the core settled at the end of the last run; a
* failed measure leaves its impossible start value and prints nan
let vbg_end = 0
let su_end = 10
let iavg = 1
meas tran vbg_end avg v(vbg) from=55u to=60u
meas tran su_end max v(xdut.su) from=55u to=60u
meas tran iavg avg i(vsup) from=55u to=60u
let isup_ua = -iavg * 1e6
if (vbg_end gt 0) & (su_end lt 10) & (iavg lt 0)
  echo "vbg_end_v = $&vbg_end"
  echo "su_end_v = $&su_end"
  echo "isup_end_ua = $&isup_ua"
else
  echo "vbg_end_v = nan"
  echo "su_end_v = nan"
  echo "isup_end_ua = nan"
end
if $stuck
  echo "leave_us = nan"
else
  echo "leave_us = $worst"
end
.endc
.end
