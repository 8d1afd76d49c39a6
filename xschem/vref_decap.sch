v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 100 0 1 {name=p2 lab=VSS}
N -200 -100 2300 -100 {lab=VREF}
N -200 100 2300 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCAP1 L=1 W=50000 nf=5000 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -60 0 {lab=VREF}
N -60 0 -60 -100 {lab=VREF}
N 20 -30 20 0 {lab=VSS}
N 20 0 20 30 {lab=VSS}
N 20 30 20 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCAP2 L=1 W=50000 nf=5000 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 0 240 0 {lab=VREF}
N 240 0 240 -100 {lab=VREF}
N 320 -30 320 0 {lab=VSS}
N 320 0 320 30 {lab=VSS}
N 320 30 320 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCAP3 L=1 W=50000 nf=5000 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 0 540 0 {lab=VREF}
N 540 0 540 -100 {lab=VREF}
N 620 -30 620 0 {lab=VSS}
N 620 0 620 30 {lab=VSS}
N 620 30 620 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MCAP4 L=1 W=50000 nf=5000 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 0 840 0 {lab=VREF}
N 840 0 840 -100 {lab=VREF}
N 920 -30 920 0 {lab=VSS}
N 920 0 920 30 {lab=VSS}
N 920 30 920 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCAP5 L=1 W=50000 nf=5000 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 0 1140 0 {lab=VREF}
N 1140 0 1140 -100 {lab=VREF}
N 1220 -30 1220 0 {lab=VSS}
N 1220 0 1220 30 {lab=VSS}
N 1220 30 1220 100 {lab=VSS}
T {gate capacitors, 7.8 ff/um2, about 2.0 nf in all.
1 um long keeps the channel resistance low} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CMIM1 model=cap_mim_m3_1 W=223 L=223 MF=1 spiceprefix=X}
N 1500 -30 1500 -100 {lab=VREF}
N 1500 30 1500 100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CMIM2 model=cap_mim_m3_1 W=223 L=223 MF=1 spiceprefix=X}
N 1700 -30 1700 -100 {lab=VREF}
N 1700 30 1700 100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CMIM3 model=cap_mim_m3_1 W=223 L=223 MF=1 spiceprefix=X}
N 1900 -30 1900 -100 {lab=VREF}
N 1900 30 1900 100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CMIM4 model=cap_mim_m3_1 W=223 L=223 MF=1 spiceprefix=X}
N 2100 -30 2100 -100 {lab=VREF}
N 2100 30 2100 100 {lab=VSS}
T {mim over the gate capacitors, about 0.5 nf.
five units of each, so 2.5 nf in about 0.25 mm2,
for 46 db at 13.56 mhz at typical} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=CMIM5 model=cap_mim_m3_1 W=223 L=223 MF=1 spiceprefix=X}
N 2300 -30 2300 -100 {lab=VREF}
N 2300 30 2300 100 {lab=VSS}
