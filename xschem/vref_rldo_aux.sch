v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -500 0 1 {name=p1 lab=VRECT}
C {devices/iopin.sym} -500 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -450 -400 0 0 {name=p3 lab=ENR}
C {devices/ipin.sym} -450 -350 0 0 {name=p4 lab=ENRB}
C {devices/ipin.sym} -450 -300 0 0 {name=p5 lab=VFILT}
C {devices/iopin.sym} 3850 -250 0 1 {name=p6 lab=IB_OTA}
C {devices/iopin.sym} 11850 -430 0 1 {name=p8 lab=VREF}
C {devices/opin.sym} 12260 230 0 0 {name=p9 lab=VFB}
C {devices/opin.sym} 4650 0 0 0 {name=p10 lab=NOD}
C {devices/iopin.sym} 6450 200 0 0 {name=p11 lab=VSET}
C {devices/iopin.sym} 10700 -250 0 0 {name=p12 lab=G}
C {devices/opin.sym} 2300 150 0 0 {name=p13 lab=BN}
C {devices/opin.sym} 3550 150 0 0 {name=p14 lab=VCAS}
C {devices/ipin.sym} 11250 -150 0 0 {name=p15 lab=SA}
C {devices/opin.sym} 11600 150 0 0 {name=p16 lab=SAF}
N -500 -500 13700 -500 {lab=VRECT}
N -500 500 13700 500 {lab=VSS}
T {fold sink bias} -100 -580 0 0 0.3 0.3 {}
T {fold cascode bias} 2550 -580 0 0 0.3 0.3 {}
T {ota bias} 3850 -580 0 0 0.3 0.3 {}
T {vset floor} 4950 -580 0 0 0.3 0.3 {}
T {vset limit} 6650 -580 0 0 0.3 0.3 {}
T {enable pull-downs} 9950 -580 0 0 0.3 0.3 {}
T {sense filter} 11250 -580 0 0 0.3 0.3 {}
T {feedback divider} 11850 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l2 sig_type=std_logic lab=IB_OTA}
N 1120 -500 1120 -430 {lab=VRECT}
N 1120 -400 1220 -400 {lab=VRECT}
N 1220 -400 1220 -500 {lab=VRECT}
N 1120 -370 1120 370 {lab=NBD}
T {2 ua into the sink diode, on the
unfiltered ota line so the fold
starts with the bias} 1235 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 400 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 430 1120 500 {lab=VSS}
N 1120 400 1220 400 {lab=VSS}
N 1220 400 1220 500 {lab=VSS}
N 1080 400 1080 340 {lab=NBD}
N 1080 340 1120 340 {lab=NBD}
T {sink reference diode} 1235 420 0 0 0.2 0.2 {}
N 1120 -30 1400 -30 {lab=NBD}
C {devices/lab_wire.sym} 1260 -30 0 0 {name=l4 sig_type=std_logic lab=NBD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=RBN L=88 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {650 k, corner near 120 khz,
short for start-up. one piece, because
a node between two xhigh_po bodies
blew up in the operating point search} 1415 35 0 0 0.2 0.2 {}
N 1400 30 1400 150 {lab=BN}
N 1400 150 1700 150 {lab=BN}
N 1700 150 2020 150 {lab=BN}
N 2020 150 2300 150 {lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 230 0 0 {name=CBN[1:0] model=cap_mim_m3_1 W=30 L=17 MF=1 spiceprefix=X}
N 1700 150 1700 200 {lab=BN}
N 1700 260 1700 500 {lab=VSS}
T {2 pf in two units within the
30 um mim limit, the sink
gate follows vss} 1715 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MBNEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l6 sig_type=std_logic lab=ENRB}
N 2020 150 2020 370 {lab=BN}
N 2020 430 2020 500 {lab=VSS}
N 2020 400 2120 400 {lab=VSS}
N 2120 400 2120 500 {lab=VSS}
T {sink gate low
while disabled} 2135 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -400 0 0 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l7 sig_type=std_logic lab=IB_OTA}
N 2720 -500 2720 -430 {lab=VRECT}
N 2720 -400 2820 -400 {lab=VRECT}
N 2820 -400 2820 -500 {lab=VRECT}
N 2720 -370 2720 370 {lab=VCASD}
T {1 ua cascode leg} 2835 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=MB4 L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2720 430 2720 500 {lab=VSS}
N 2720 400 2820 400 {lab=VSS}
N 2820 400 2820 500 {lab=VSS}
N 2680 400 2680 340 {lab=VCASD}
N 2680 340 2720 340 {lab=VCASD}
T {narrow diode, fold
node near 0.5 v} 2835 420 0 0 0.2 0.2 {}
N 2720 -30 3000 -30 {lab=VCASD}
C {devices/lab_wire.sym} 2860 -30 0 0 {name=l8 sig_type=std_logic lab=VCASD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 0 0 0 {name=RCAS L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {520 k in one piece,
corner near 150 khz} 3015 35 0 0 0.2 0.2 {}
N 3000 30 3000 150 {lab=VCAS}
N 3000 150 3300 150 {lab=VCAS}
N 3300 150 3550 150 {lab=VCAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 230 0 0 {name=CCAS[1:0] model=cap_mim_m3_1 W=30 L=17 MF=1 spiceprefix=X}
N 3300 150 3300 200 {lab=VCAS}
N 3300 260 3300 500 {lab=VSS}
T {2 pf in two units, the
cascode gate follows vss} 3315 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -400 0 0 {name=MO0 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4020 -500 4020 -430 {lab=VRECT}
N 4020 -400 4120 -400 {lab=VRECT}
N 4120 -400 4120 -500 {lab=VRECT}
N 4020 -370 4020 -250 {lab=IB_OTA}
N 3980 -400 3980 -340 {lab=IB_OTA}
N 3980 -340 4020 -340 {lab=IB_OTA}
N 3850 -250 4020 -250 {lab=IB_OTA}
N 4020 -250 4380 -250 {lab=IB_OTA}
N 4380 -250 4380 -400 {lab=IB_OTA}
T {bias diode, 1 ua} 4135 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 -400 0 0 {name=MO1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4420 -500 4420 -430 {lab=VRECT}
N 4420 -400 4520 -400 {lab=VRECT}
N 4520 -400 4520 -500 {lab=VRECT}
N 4420 -370 4420 370 {lab=NOD}
T {1 ua copy} 4535 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 400 0 0 {name=MO2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4420 430 4420 500 {lab=VSS}
N 4420 400 4520 400 {lab=VSS}
N 4520 400 4520 500 {lab=VSS}
N 4380 400 4380 340 {lab=NOD}
N 4380 340 4420 340 {lab=NOD}
N 4420 0 4650 0 {lab=NOD}
T {tail reference diode} 4535 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 -400 0 0 {name=MFL0 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5080 -400 0 0 {name=l10 sig_type=std_logic lab=IB_OTA}
N 5120 -500 5120 -430 {lab=VRECT}
N 5120 -400 5220 -400 {lab=VRECT}
N 5220 -400 5220 -500 {lab=VRECT}
N 5120 -370 5120 70 {lab=GFL}
T {floor leg on the unfiltered
ota line, so the floor acts
as soon as the bias starts} 5135 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5100 100 0 0 {name=MFL1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 5080 100 5080 40 {lab=GFL}
N 5080 40 5120 40 {lab=GFL}
N 5120 100 5220 100 {lab=VSS}
N 5220 100 5220 500 {lab=VSS}
N 5120 130 5120 220 {lab=Z}
C {devices/lab_wire.sym} 5120 175 1 0 {name=l11 sig_type=std_logic lab=Z}
T {replica of the clamp
gate-source drop} 4880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5120 250 0 0 {name=RZ1 L=53.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5120 320 0 0 {name=RZ2 L=53.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5120 390 0 0 {name=RZ3 L=53.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 5120 460 0 0 {name=RZ4 L=53.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 320 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 390 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5100 460 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 5120 280 5120 290 {}
N 5120 350 5120 360 {}
N 5120 420 5120 430 {}
C {devices/lab_pin.sym} 5100 250 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 5120 490 5120 500 {lab=VSS}
T {sets the floor, dc
current so high_po,
215 k in four units} 4880 280 0 0 0.2 0.2 {}
N 5120 -100 5420 -100 {lab=GFL}
N 5420 -100 5820 -100 {lab=GFL}
N 5820 -100 6180 -100 {lab=GFL}
C {devices/lab_wire.sym} 5270 -100 0 0 {name=l13 sig_type=std_logic lab=GFL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 400 0 0 {name=MFD L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l14 sig_type=std_logic lab=VFILT}
N 5420 -100 5420 370 {lab=GFL}
N 5420 430 5420 500 {lab=VSS}
N 5420 400 5520 400 {lab=VSS}
N 5520 400 5520 500 {lab=VSS}
T {weak, releases the floor
once vfilt nears 1.1 v} 5535 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 400 0 0 {name=MFLEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 5780 400 0 0 {name=l15 sig_type=std_logic lab=ENRB}
N 5820 -100 5820 370 {lab=GFL}
N 5820 430 5820 500 {lab=VSS}
N 5820 400 5920 400 {lab=VSS}
N 5920 400 5920 500 {lab=VSS}
T {floor off while
disabled} 5935 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6200 -100 0 0 {name=MFL2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 6220 -130 6220 -500 {lab=VRECT}
N 6220 -100 6320 -100 {lab=VSS}
C {devices/lab_pin.sym} 6320 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 6220 -70 6220 200 {lab=VSET}
N 6220 200 6450 200 {lab=VSET}
T {clamp, off once vset
is above the floor} 6235 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6800 -250 0 0 {name=MLR L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 6780 -250 0 0 {name=l17 sig_type=std_logic lab=VSET}
N 6820 -280 6820 -340 {lab=VREF}
N 6820 -250 6920 -250 {lab=VREF}
N 6920 -250 6920 -340 {lab=VREF}
N 6820 -340 6920 -340 {lab=VREF}
C {devices/lab_pin.sym} 6820 -340 0 0 {name=l18 sig_type=std_logic lab=VREF}
N 6820 -220 6820 370 {lab=LX}
T {mc replica at 1/25,
own well on vref} 6835 -180 0 0 0.2 0.2 {}
T {the ota drives vset up whenever the fvf cannot
regulate (bias lines settling after enable, no
headroom), so vset is held within one mc drop
of vref} 7250 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6800 400 0 0 {name=MLD L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 6780 400 6780 340 {lab=LX}
N 6780 340 6820 340 {lab=LX}
N 6820 430 6820 500 {lab=VSS}
N 6820 400 6920 400 {lab=VSS}
N 6920 400 6920 500 {lab=VSS}
T {replica diode} 6935 420 0 0 0.2 0.2 {}
N 6820 250 7180 250 {lab=LX}
N 7180 250 7180 400 {lab=LX}
C {devices/lab_wire.sym} 7000 250 0 0 {name=l19 sig_type=std_logic lab=LX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7200 400 0 0 {name=MLM L=2 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 7220 430 7220 500 {lab=VSS}
N 7220 400 7320 400 {lab=VSS}
N 7320 400 7320 500 {lab=VSS}
T {6x mirror, trips once mc falls
below about 45 % of its idle
current (57 % of full load at ss)} 7335 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7200 -400 0 0 {name=MLP L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 7180 -400 0 0 {name=l20 sig_type=std_logic lab=IB_OTA}
N 7220 -500 7220 -430 {lab=VRECT}
N 7220 -400 7320 -400 {lab=VRECT}
N 7320 -400 7320 -500 {lab=VRECT}
N 7220 -370 7220 370 {lab=LY}
T {4 to 6 ua reference from the ota
line, so ly rises in about 100 ns} 7335 -480 0 0 0.2 0.2 {}
N 7220 150 7620 150 {lab=LY}
N 7620 150 7980 150 {lab=LY}
N 7980 150 8380 150 {lab=LY}
N 8380 150 8820 150 {lab=LY}
C {devices/lab_wire.sym} 7400 150 0 0 {name=l21 sig_type=std_logic lab=LY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7600 400 0 0 {name=MLY L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 7620 150 7620 370 {lab=LY}
N 7580 400 7580 340 {lab=LY}
N 7580 340 7620 340 {lab=LY}
N 7620 430 7620 500 {lab=VSS}
N 7620 400 7720 400 {lab=VSS}
N 7720 400 7720 500 {lab=VSS}
T {small and short,
so ly moves fast} 7735 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8400 400 0 0 {name=MLG L=0.5 W=35 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 8380 150 8380 400 {lab=LY}
N 8420 370 8420 250 {lab=G}
C {devices/lab_pin.sym} 8420 250 0 1 {name=l23 sig_type=std_logic lab=G}
N 8420 430 8420 500 {lab=VSS}
N 8420 400 8520 400 {lab=VSS}
N 8520 400 8520 500 {lab=VSS}
T {up to about 100 ua on the pass
gate at ss while mc is starved} 8535 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8800 400 0 0 {name=MLEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 8780 400 0 0 {name=l24 sig_type=std_logic lab=ENRB}
N 8820 150 8820 370 {lab=LY}
N 8820 430 8820 500 {lab=VSS}
N 8820 400 8920 400 {lab=VSS}
N 8920 400 8920 500 {lab=VSS}
T {limit off while
disabled} 8935 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10100 400 0 0 {name=MSETEN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 10080 400 0 0 {name=l25 sig_type=std_logic lab=ENRB}
N 10120 370 10120 250 {lab=VSET}
C {devices/lab_pin.sym} 10120 250 0 1 {name=l26 sig_type=std_logic lab=VSET}
N 10120 430 10120 500 {lab=VSS}
N 10120 400 10220 400 {lab=VSS}
N 10220 400 10220 500 {lab=VSS}
T {vset to vss while
disabled} 10235 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10500 -400 0 0 {name=MGEN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 10480 -400 0 0 {name=l27 sig_type=std_logic lab=ENR}
N 10520 -500 10520 -430 {lab=VRECT}
N 10520 -400 10620 -400 {lab=VRECT}
N 10620 -400 10620 -500 {lab=VRECT}
N 10520 -370 10520 -250 {lab=G}
N 10520 -250 10700 -250 {lab=G}
T {pass gate to the rail while disabled} 10635 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10900 400 0 0 {name=MPD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 10880 400 0 0 {name=l28 sig_type=std_logic lab=ENRB}
N 10920 370 10920 250 {lab=VREF}
C {devices/lab_pin.sym} 10920 250 0 1 {name=l29 sig_type=std_logic lab=VREF}
N 10920 430 10920 500 {lab=VSS}
N 10920 400 11020 400 {lab=VSS}
N 11020 400 11020 500 {lab=VSS}
T {weak vref discharge
while disabled} 11035 420 0 0 0.2 0.2 {}
N 11250 -150 11400 -150 {lab=SA}
N 11400 -150 11400 -140 {lab=SA}
C {sky130_fd_pr/res_high_po_0p35.sym} 11400 -110 0 0 {name=RSA1 L=54.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 11400 -40 0 0 {name=RSA2 L=54.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 11400 30 0 0 {name=RSA3 L=54.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 11400 100 0 0 {name=RSA4 L=54.27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 11380 -110 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11380 -40 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 11380 100 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 11400 -80 11400 -70 {}
N 11400 -10 11400 0 {}
N 11400 60 11400 70 {}
C {devices/lab_pin.sym} 11380 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {adaptive sink gate filter, 220 k
in four units. high_po, because
xhigh_po fell into a false operating
point (saf near -1.3 kv) on the rail
ramp} 11430 -100 0 0 0.2 0.2 {}
N 11400 130 11400 150 {lab=SAF}
N 11400 150 11400 200 {lab=SAF}
N 11400 150 11600 150 {lab=SAF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11400 230 0 0 {name=CSA[5:0] model=cap_mim_m3_1 W=30 L=27.55 MF=1 spiceprefix=X}
N 11400 260 11400 500 {lab=VSS}
T {10 pf in six units, adaptive
bias only below the fvf crossover} 11415 265 0 0 0.2 0.2 {}
N 11850 -430 12000 -430 {lab=VREF}
N 12000 -430 12000 -350 {lab=VREF}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 -320 0 0 {name=RD1 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 -240 0 0 {name=RD2 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 -160 0 0 {name=RD3 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 -80 0 0 {name=RD4 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 0 0 0 {name=RD5 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 80 0 0 {name=RD6 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12000 160 0 0 {name=RD7 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
N 12000 -290 12000 -270 {}
N 12000 -210 12000 -190 {}
N 12000 -130 12000 -110 {}
N 12000 -50 12000 -30 {}
N 12000 30 12000 50 {}
N 12000 110 12000 130 {}
N 11980 -320 11980 -240 {lab=VSS}
N 11980 -240 11980 -160 {lab=VSS}
N 11980 -160 11980 -80 {lab=VSS}
N 11980 -80 11980 0 {lab=VSS}
N 11980 0 11980 80 {lab=VSS}
N 11980 80 11980 160 {lab=VSS}
N 11980 160 11980 500 {lab=VSS}
N 12000 190 12200 190 {lab=VFB}
N 12200 190 12400 190 {lab=VFB}
N 12200 190 12200 230 {lab=VFB}
N 12200 230 12260 230 {lab=VFB}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 160 2 0 {name=RD8 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 80 2 0 {name=RD9 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 0 2 0 {name=RD10 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 -80 2 0 {name=RD11 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 -160 2 0 {name=RD12 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 -240 2 0 {name=RD13 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 -320 2 0 {name=RD14 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12400 -400 2 0 {name=RD15 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
N 12400 130 12400 110 {}
N 12400 50 12400 30 {}
N 12400 -30 12400 -50 {}
N 12400 -110 12400 -130 {}
N 12400 -190 12400 -210 {}
N 12400 -270 12400 -290 {}
N 12400 -350 12400 -370 {}
N 12420 160 12420 80 {lab=VSS}
N 12420 80 12420 0 {lab=VSS}
N 12420 0 12420 -80 {lab=VSS}
N 12420 -80 12420 -160 {lab=VSS}
N 12420 -160 12420 -240 {lab=VSS}
N 12420 -240 12420 -320 {lab=VSS}
N 12420 -320 12420 -400 {lab=VSS}
N 12420 160 12420 500 {lab=VSS}
N 12400 -430 12650 -430 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 -400 0 0 {name=RD16 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 -320 0 0 {name=RD17 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 -240 0 0 {name=RD18 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 -160 0 0 {name=RD19 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 -80 0 0 {name=RD20 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 0 0 0 {name=RD21 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 80 0 0 {name=RD22 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12650 160 0 0 {name=RD23 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
N 12650 -370 12650 -350 {}
N 12650 -290 12650 -270 {}
N 12650 -210 12650 -190 {}
N 12650 -130 12650 -110 {}
N 12650 -50 12650 -30 {}
N 12650 30 12650 50 {}
N 12650 110 12650 130 {}
N 12630 -400 12630 -320 {lab=VSS}
N 12630 -320 12630 -240 {lab=VSS}
N 12630 -240 12630 -160 {lab=VSS}
N 12630 -160 12630 -80 {lab=VSS}
N 12630 -80 12630 0 {lab=VSS}
N 12630 0 12630 80 {lab=VSS}
N 12630 80 12630 160 {lab=VSS}
N 12630 160 12630 500 {lab=VSS}
N 12650 190 12900 190 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 160 2 0 {name=RD24 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 80 2 0 {name=RD25 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 0 2 0 {name=RD26 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 -80 2 0 {name=RD27 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 -160 2 0 {name=RD28 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 -240 2 0 {name=RD29 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 -320 2 0 {name=RD30 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 12900 -400 2 0 {name=RD31 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
N 12900 130 12900 110 {}
N 12900 50 12900 30 {}
N 12900 -30 12900 -50 {}
N 12900 -110 12900 -130 {}
N 12900 -190 12900 -210 {}
N 12900 -270 12900 -290 {}
N 12900 -350 12900 -370 {}
N 12920 160 12920 80 {lab=VSS}
N 12920 80 12920 0 {lab=VSS}
N 12920 0 12920 -80 {lab=VSS}
N 12920 -80 12920 -160 {lab=VSS}
N 12920 -160 12920 -240 {lab=VSS}
N 12920 -240 12920 -320 {lab=VSS}
N 12920 -320 12920 -400 {lab=VSS}
N 12920 160 12920 500 {lab=VSS}
N 12900 -430 13150 -430 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 -400 0 0 {name=RD32 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 -320 0 0 {name=RD33 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 -240 0 0 {name=RD34 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 -160 0 0 {name=RD35 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 -80 0 0 {name=RD36 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 0 0 0 {name=RD37 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 80 0 0 {name=RD38 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 160 0 0 {name=RD39 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 13150 240 0 0 {name=RD40 L=61 model=res_high_po_0p69 spiceprefix=X mult=1}
N 13150 -370 13150 -350 {}
N 13150 -290 13150 -270 {}
N 13150 -210 13150 -190 {}
N 13150 -130 13150 -110 {}
N 13150 -50 13150 -30 {}
N 13150 30 13150 50 {}
N 13150 110 13150 130 {}
N 13150 190 13150 210 {}
N 13150 270 13150 500 {lab=VSS}
N 13130 -400 13130 -320 {lab=VSS}
N 13130 -320 13130 -240 {lab=VSS}
N 13130 -240 13130 -160 {lab=VSS}
N 13130 -160 13130 -80 {lab=VSS}
N 13130 -80 13130 0 {lab=VSS}
N 13130 0 13130 80 {lab=VSS}
N 13130 80 13130 160 {lab=VSS}
N 13130 160 13130 240 {lab=VSS}
N 13130 240 13130 500 {lab=VSS}
T {40 equal units of 30 k,
0.69 um wide to halve the
current, vfb tapped 7 down,
so vref = 40/33 of vfilt
(1.212 x)} 13360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6620 100 0 0 {name=CLX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6620 70 0 0 {name=l41 sig_type=std_logic lab=VREF}
N 6620 130 6620 150 {lab=LX}
N 6620 150 6820 150 {lab=LX}
T {1.8 pf, lx follows a fast vref
drop instead of waiting on mld} 6640 165 0 0 0.2 0.2 {}
T {sense boost} 9150 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9300 -250 0 0 {name=MSB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 9320 -280 9320 -340 {lab=VREF}
N 9320 -250 9420 -250 {lab=VREF}
N 9420 -250 9420 -340 {lab=VREF}
N 9320 -340 9420 -340 {lab=VREF}
C {devices/lab_pin.sym} 9320 -340 0 0 {name=l42 sig_type=std_logic lab=VREF}
N 9280 -250 9280 -190 {lab=SBD}
N 9280 -190 9320 -190 {lab=SBD}
N 9320 -220 9320 370 {lab=SBD}
T {from vref, so no rail
ripple couples into saf} 9435 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9300 400 0 0 {name=MSB0 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 9280 400 0 0 {name=l43 sig_type=std_logic lab=LY}
N 9320 430 9320 500 {lab=VSS}
N 9320 400 9420 400 {lab=VSS}
N 9420 400 9420 500 {lab=VSS}
T {half of mly, off
while ly is low} 9435 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9700 -250 0 0 {name=MSB2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 9720 -280 9720 -340 {lab=VREF}
N 9720 -250 9820 -250 {lab=VREF}
N 9820 -250 9820 -340 {lab=VREF}
N 9720 -340 9820 -340 {lab=VREF}
C {devices/lab_pin.sym} 9720 -340 0 0 {name=l44 sig_type=std_logic lab=VREF}
N 9320 -100 9680 -100 {lab=SBD}
N 9680 -100 9680 -250 {lab=SBD}
C {devices/lab_wire.sym} 9500 -100 0 0 {name=l45 sig_type=std_logic lab=SBD}
N 9720 -220 9720 150 {lab=SAF}
C {devices/lab_pin.sym} 9720 150 0 1 {name=l46 sig_type=std_logic lab=SAF}
T {4x, charges saf with twice the
limiter's current, so the adaptive
sink takes over from mlg within
about a microsecond} 9735 -200 0 0 0.2 0.2 {}
