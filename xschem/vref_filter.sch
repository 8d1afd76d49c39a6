v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -130 0 0 {name=p1 lab=VBG}
C {devices/opin.sym} 840 -70 0 0 {name=p2 lab=VFILT}
C {devices/iopin.sym} 840 100 0 0 {name=p3 lab=VSS}
N -240 -130 0 -130 {lab=VBG}
N 0 -70 200 -70 {lab=VFILT}
N 200 -70 360 -70 {lab=VFILT}
N 360 -70 520 -70 {lab=VFILT}
N 520 -70 680 -70 {lab=VFILT}
N 680 -70 840 -70 {lab=VFILT}
N -20 -100 -60 -100 {lab=VSS}
N -60 -100 -60 100 {lab=VSS}
N -60 100 840 100 {lab=VSS}
N 200 -10 200 100 {lab=VSS}
N 360 -10 360 100 {lab=VSS}
N 520 -10 520 100 {lab=VSS}
N 680 -10 680 100 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -100 0 0 {name=R1 W=0.69 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -40 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -40 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -40 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {about 315 k, with 7.3 pf 2.3 us,
under 3 us at high r and c} 100 -190 0 0 0.2 0.2 {}
T {no dc current, so its lost tc does not matter.
ngspice gives it no thermal noise, so the
filter noise is kt/c, about 24 uv rms} -40 130 0 0 0.2 0.2 {}
T {four 30 um units,
the largest magic draws} 600 130 0 0 0.2 0.2 {}
