* operating-point guess for the benches that run the whole top with its
* controller, as started.spice is for the analog level
.nodeset v(xh.xdut.xanalog.enr)={vdd} v(xh.xdut.xanalog.enrb)=0 v(vref)=1.5 v(xh.xdut.xanalog.vbg)=1.237 v(xh.xdut.xanalog.vfilt)=1.237
