v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -500 0 1 {name=p1 lab=VRECT}
C {devices/iopin.sym} 0 500 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1700 -150 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 200 100 0 0 {name=p4 lab=VFB}
C {devices/ipin.sym} 660 100 0 1 {name=p5 lab=VFILT}
C {devices/ipin.sym} 300 260 0 0 {name=p6 lab=NOD}
C {devices/iopin.sym} 900 -80 3 0 {name=p7 lab=VSET}
C {devices/iopin.sym} 1200 -300 0 1 {name=p8 lab=G}
C {devices/ipin.sym} 1000 260 0 0 {name=p9 lab=BN}
C {devices/ipin.sym} 1240 40 0 0 {name=p10 lab=VCAS}
C {devices/ipin.sym} 1000 100 0 0 {name=p11 lab=ENR}
C {devices/iopin.sym} 1960 190 0 0 {name=p12 lab=SA}
C {devices/ipin.sym} 1600 260 0 1 {name=p13 lab=SAF}
C {devices/iopin.sym} 1400 130 0 0 {name=p14 lab=F}
N 0 -500 2000 -500 {lab=VRECT}
N 0 500 2000 500 {lab=VSS}
T {ota} 80 -460 0 0 0.4 0.4 {}
T {folded flipped-voltage-follower stage} 1080 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 1 {name=M5 L=10 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=VRECT}
N 80 -500 80 -330 {lab=VRECT}
T {400 um2 for offset} -120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M3 L=10 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l2 lab=VRECT}
N 320 -500 320 -330 {lab=VRECT}
N 120 -300 280 -300 {lab=O1}
N 200 -300 200 -230 {lab=O1}
N 200 -230 320 -230 {lab=O1}
C {devices/lab_wire.sym} 250 -230 0 0 {name=l25 lab=O1}
T {2x the output mirror to cut gm} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -300 0 1 {name=M4 L=10 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l3 lab=VRECT}
N 540 -500 540 -330 {lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -300 0 0 {name=M6 L=10 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l4 lab=VRECT}
N 780 -500 780 -330 {lab=VRECT}
N 580 -300 740 -300 {lab=O2}
N 660 -300 660 -230 {lab=O2}
N 660 -230 540 -230 {lab=O2}
C {devices/lab_wire.sym} 610 -230 0 0 {name=l26 lab=O2}
T {matched to m5} 800 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M1 L=2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l5 lab=VSS}
N 320 -270 320 70 {lab=O1}
N 200 100 280 100 {lab=VFB}
T {200 um2 for offset,} 230 20 0 0 0.2 0.2 {}
T {quad with m2 and dummies} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 100 0 1 {name=M2 L=2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=VSS}
N 540 -270 540 70 {lab=O2}
N 580 100 660 100 {lab=VFILT}
N 320 130 320 180 {lab=TAIL}
N 320 180 540 180 {lab=TAIL}
N 540 180 540 130 {lab=TAIL}
C {devices/lab_wire.sym} 390 180 0 0 {name=l27 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 410 260 0 0 {name=MT L=4 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 430 260 0 1 {name=l7 lab=VSS}
N 430 180 430 230 {lab=TAIL}
N 430 290 430 500 {lab=VSS}
N 300 260 390 260 {lab=NOD}
T {3.7 ua tail, halved for the} 460 300 0 0 0.2 0.2 {}
T {quiescent current} 460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 1 {name=M7 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l8 lab=VSS}
N 80 -270 80 70 {lab=O3}
N 80 130 80 500 {lab=VSS}
N 120 100 160 100 {lab=O3}
N 160 100 160 20 {lab=O3}
N 160 20 80 20 {lab=O3}
C {devices/lab_pin.sym} 160 20 0 1 {name=l9 lab=O3}
T {200 um2 for offset} -120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 100 0 0 {name=M8 L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 1 {name=l10 lab=VSS}
N 780 -270 780 70 {lab=VSET}
N 780 130 780 500 {lab=VSS}
N 700 100 740 100 {lab=O3}
N 700 100 700 150 {lab=O3}
C {devices/lab_pin.sym} 700 150 0 0 {name=l11 lab=O3}
T {matched to m7} 800 140 0 0 0.2 0.2 {}
N 780 0 1000 0 {lab=VSET}
N 900 -80 900 0 {lab=VSET}
N 900 0 900 170 {lab=VSET}
N 900 230 900 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CC[13:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {14 units of 30 x 30 um, 25 pf,} 910 380 0 0 0.2 0.2 {}
T {dominant pole of the outer loop} 910 400 0 0 0.2 0.2 {}
N 1000 0 1000 -100 {lab=VSET}
N 1000 -100 1080 -100 {lab=VSET}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MC L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l12 lab=VREF}
N 1120 -170 1120 -130 {lab=VREF}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l13 lab=VREF}
T {control device, own well on vref} 1150 -60 0 0 0.2 0.2 {}
N 1120 -70 1120 70 {lab=FC}
C {devices/lab_wire.sym} 1120 0 3 0 {name=l28 lab=FC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=MSW L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l14 lab=VSS}
N 1000 100 1080 100 {lab=ENR}
T {cuts the fold while disabled} 1020 150 0 0 0.2 0.2 {}
N 1120 130 1120 230 {lab=F}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 260 0 0 {name=MSK0 L=2 W=110 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l15 lab=VSS}
N 1000 260 1080 260 {lab=BN}
N 1120 290 1120 500 {lab=VSS}
T {fixed fold sink} 1020 340 0 0 0.2 0.2 {}
N 1120 180 1480 180 {lab=F}
C {devices/lab_wire.sym} 1220 180 0 0 {name=l29 lab=F}
N 1400 130 1400 180 {lab=F}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 100 0 0 {name=MF L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l16 lab=VSS}
N 1320 130 1320 180 {lab=F}
N 1240 100 1280 100 {lab=VCAS}
N 1240 40 1240 100 {lab=VCAS}
T {common gate, wide for low vgs} 1340 40 0 0 0.2 0.2 {}
N 1320 70 1320 -270 {lab=G}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 260 0 1 {name=MSK2 L=2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l17 lab=VSS}
N 1480 180 1480 230 {lab=F}
N 1520 260 1600 260 {lab=SAF}
N 1480 290 1480 500 {lab=VSS}
T {adaptive sink, 2:1 with msk1} 1400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MD L=2 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l18 lab=VRECT}
N 1320 -500 1320 -330 {lab=VRECT}
N 1200 -300 1280 -300 {lab=G}
N 1240 -300 1240 -230 {lab=G}
N 1240 -230 1320 -230 {lab=G}
N 1320 -230 1540 -230 {lab=G}
T {pass-gate diode, 1:16 to mp} 1140 -190 0 0 0.2 0.2 {}
N 1540 -230 1540 -300 {lab=G}
N 1540 -300 1580 -300 {lab=G}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MP[9:0] L=2.5 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l19 lab=VRECT}
N 1620 -500 1620 -330 {lab=VRECT}
N 1620 -270 1620 -150 {lab=VREF}
N 1620 -150 1700 -150 {lab=VREF}
T {pass device, 10 units of 400/2.5,} 1540 -120 0 0 0.2 0.2 {}
T {1:16 from md} 1540 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MS L=2 W=97 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l20 lab=VRECT}
N 1820 -500 1820 -330 {lab=VRECT}
N 1740 -300 1780 -300 {lab=G}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l21 lab=G}
T {sense copy, 0.485 of md} 1840 -240 0 0 0.2 0.2 {}
N 1820 -270 1820 230 {lab=SA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 260 0 0 {name=MSK1 L=2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l22 lab=VSS}
N 1780 260 1740 260 {lab=SA}
N 1740 260 1740 190 {lab=SA}
N 1740 190 1820 190 {lab=SA}
N 1820 290 1820 500 {lab=VSS}
T {adaptive sink diode, half of msk2} 1700 340 0 0 0.2 0.2 {}
N 1820 190 1960 190 {lab=SA}
