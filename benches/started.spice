* operating-point guess for benches that start from .op. The chain's own
* start-up from a dead rail is run in the ramps and system benches, and every
* bench that starts here refuses an operating point with VREF out of range.
.nodeset v(xh.xdut.enr)={vdd} v(xh.xdut.enrb)=0 v(vref)=1.5 v(xh.xdut.vbg)=1.237 v(xh.xdut.vfilt)=1.237
.nodeset v(xh.xdut.xrldo.vcas)=1.32 v(xh.xdut.xrldo.bn)=0.94 v(xh.xdut.xrldo.vset)=0.55 v(xh.xdut.xrldo.nod)=0.9
.nodeset v(xh.xdut.xbandgap.inp)=0.6 v(xh.xdut.xbandgap.inn)=0.6 v(xh.xdut.xbandgap.eb)=0.55
