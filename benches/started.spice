* operating-point guess for benches that start from .op. The chain's own
* start-up from a dead rail is run in the ramps and system benches, and every
* bench that starts here refuses an operating point with VREF out of range.
.nodeset v(xh.xdut.enr)={vdd} v(xh.xdut.enrb)=0 v(vref)=1.5 v(xh.xdut.vbg)=1.237 v(xh.xdut.vfilt)=1.237
