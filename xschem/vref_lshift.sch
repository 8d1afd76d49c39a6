v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VRECT}
C {devices/iopin.sym} -300 220 0 1 {name=p2 lab=VDIG}
C {devices/iopin.sym} -300 300 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} 1000 0 0 0 {name=p4 lab=IN}
C {devices/opin.sym} 2730 0 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 3030 0 0 0 {name=p6 lab=OUTB}
N -300 -300 3070 -300 {lab=VRECT}
N -300 300 3070 300 {lab=VSS}
T {power-on reset} -100 -380 0 0 0.3 0.3 {}
T {complement on vdig} 960 -380 0 0 0.3 0.3 {}
T {cross-coupled pair} 1340 -380 0 0 0.3 0.3 {}
T {outputs} 2600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MW1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MW2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MW3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MW4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MD L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 130 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 20 -300 20 -230 {lab=VRECT}
N 20 -170 20 -130 {}
N 20 -70 20 -30 {}
N 20 30 20 70 {}
N 20 130 20 190 {lab=P}
N 20 250 20 300 {lab=VSS}
N -20 -200 -60 -200 {lab=VSS}
N -20 -100 -60 -100 {lab=VSS}
N -20 0 -60 0 {lab=VSS}
N -20 100 -60 100 {lab=VSS}
N -60 -200 -60 100 {lab=VSS}
C {devices/lab_pin.sym} -60 100 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -200 120 -200 {lab=VRECT}
N 20 -100 120 -100 {lab=VRECT}
N 20 0 120 0 {lab=VRECT}
N 20 100 120 100 {lab=VRECT}
N 120 -300 120 100 {lab=VRECT}
N 20 160 120 160 {lab=P}
N 120 160 380 160 {lab=P}
C {devices/lab_wire.sym} 260 160 0 0 {name=l2 sig_type=std_logic lab=P}
N -300 220 -20 220 {lab=VDIG}
N 20 220 120 220 {lab=VSS}
N 120 220 120 300 {lab=VSS}
T {weak pull-up, four long
devices in series, under 0.1 ua} 140 -170 0 0 0.2 0.2 {}
T {p follows a fast rail ramp,
so the por holds from the start} 230 100 0 0 0.2 0.2 {}
T {trips near 1.0 v of vdig,
where it outruns the pull-up} 140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -180 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 180 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 420 -300 420 -210 {lab=VRECT}
N 420 210 420 300 {lab=VSS}
N 420 -150 420 150 {lab=OK}
N 380 -180 380 180 {lab=P}
N 420 -180 520 -180 {lab=VRECT}
N 520 -180 520 -300 {lab=VRECT}
N 420 180 520 180 {lab=VSS}
N 520 180 520 300 {lab=VSS}
T {minimum
inverter} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -180 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 180 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 -300 720 -210 {lab=VRECT}
N 720 210 720 300 {lab=VSS}
N 720 -150 720 150 {lab=RST}
N 680 -180 680 180 {lab=OK}
N 420 0 680 0 {lab=OK}
C {devices/lab_wire.sym} 560 0 0 0 {name=l3 sig_type=std_logic lab=OK}
N 720 -180 820 -180 {lab=VRECT}
N 820 -180 820 -300 {lab=VRECT}
N 720 180 820 180 {lab=VSS}
N 820 180 820 300 {lab=VSS}
N 720 0 780 0 {lab=RST}
C {devices/lab_pin.sym} 780 0 0 1 {name=l4 sig_type=std_logic lab=RST}
T {minimum
inverter} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1000 0 1080 0 {lab=IN}
N 1080 -120 1080 120 {lab=IN}
N 1120 -90 1120 90 {lab=INB}
N 1120 -150 1120 -200 {lab=VDIG}
N 1120 -120 1220 -120 {lab=VDIG}
N 1220 -120 1220 -200 {lab=VDIG}
N 1220 -200 1120 -200 {lab=VDIG}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l5 sig_type=std_logic lab=VDIG}
N 1120 150 1120 300 {lab=VSS}
N 1120 120 1220 120 {lab=VSS}
N 1220 120 1220 300 {lab=VSS}
N 1120 0 1180 0 {lab=INB}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l6 sig_type=std_logic lab=INB}
T {minimum inverter
on vdig} 1140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MPA L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 60 0 0 {name=MNK L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MNA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 -300 1420 -230 {lab=VRECT}
N 1420 -170 1420 30 {lab=A}
N 1420 90 1420 170 {}
N 1420 230 1420 300 {lab=VSS}
N 1420 -200 1520 -200 {lab=VRECT}
N 1520 -200 1520 -300 {lab=VRECT}
N 1420 60 1520 60 {lab=VSS}
N 1420 200 1520 200 {lab=VSS}
N 1520 60 1520 300 {lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l7 sig_type=std_logic lab=OK}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l8 sig_type=std_logic lab=IN}
T {weak, about 1/40
of mna} 1540 -280 0 0 0.2 0.2 {}
T {opens the set side
while the por is active} 1530 95 0 0 0.2 0.2 {}
T {wins over mpa with
1.0 v on the gate} 1530 235 0 0 0.2 0.2 {}
N 1420 -30 1700 -30 {lab=A}
N 1700 -30 1700 -10 {lab=A}
C {devices/lab_wire.sym} 1600 -30 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/capa.sym} 1700 20 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1700 50 1700 300 {lab=VSS}
T {wire estimate} 1715 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -200 0 0 {name=MPB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 200 0 0 {name=MNB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 -300 1920 -230 {lab=VRECT}
N 1920 -170 1920 170 {lab=B}
N 1920 230 1920 300 {lab=VSS}
N 1920 -200 2020 -200 {lab=VRECT}
N 2020 -200 2020 -300 {lab=VRECT}
N 1920 200 2020 200 {lab=VSS}
N 2020 200 2020 300 {lab=VSS}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l10 sig_type=std_logic lab=INB}
T {as mna} 1930 240 0 0 0.2 0.2 {}
N 1420 -120 1800 -120 {lab=A}
N 1800 -120 1800 -200 {lab=A}
N 1800 -200 1880 -200 {lab=A}
N 1920 -80 1340 -80 {lab=B}
N 1340 -80 1340 -200 {lab=B}
N 1340 -200 1380 -200 {lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 200 0 0 {name=MNR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 100 2100 100 {lab=B}
N 2100 100 2220 100 {lab=B}
N 2220 100 2220 170 {lab=B}
C {devices/lab_wire.sym} 2000 100 0 0 {name=l11 sig_type=std_logic lab=B}
N 2220 230 2220 300 {lab=VSS}
N 2220 200 2320 200 {lab=VSS}
N 2320 200 2320 300 {lab=VSS}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l12 sig_type=std_logic lab=RST}
T {por clears the
latch, out low} 2330 235 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 130 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 2100 160 2100 300 {lab=VSS}
T {wire estimate} 1935 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2650 -180 0 0 {name=MPO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2650 180 0 0 {name=MNO L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2670 -300 2670 -210 {lab=VRECT}
N 2670 210 2670 300 {lab=VSS}
N 2670 -150 2670 150 {lab=OUT}
N 2630 -180 2630 180 {lab=A}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l13 sig_type=std_logic lab=A}
N 2670 -180 2770 -180 {lab=VRECT}
N 2770 -180 2770 -300 {lab=VRECT}
N 2670 180 2770 180 {lab=VSS}
N 2770 180 2770 300 {lab=VSS}
N 2670 0 2730 0 {lab=OUT}
T {drives a
few gates} 2690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2950 -180 0 0 {name=MPOB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2950 180 0 0 {name=MNOB L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2970 -300 2970 -210 {lab=VRECT}
N 2970 210 2970 300 {lab=VSS}
N 2970 -150 2970 150 {lab=OUTB}
N 2930 -180 2930 180 {lab=B}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l14 sig_type=std_logic lab=B}
N 2970 -180 3070 -180 {lab=VRECT}
N 3070 -180 3070 -300 {lab=VRECT}
N 2970 180 3070 180 {lab=VSS}
N 3070 180 3070 300 {lab=VSS}
N 2970 0 3030 0 {lab=OUTB}
T {as mpo
and mno} 2990 40 0 0 0.2 0.2 {}
C {devices/opin.sym} 3640 0 0 0 {name=p7 lab=PORB}
N 3070 300 3640 300 {lab=VSS}
T {reset into vdig} 3260 -380 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 3240 0 0 0 {name=l15 sig_type=std_logic lab=OK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -80 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 80 0 0 {name=MNR1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3240 0 3280 0 {lab=OK}
N 3280 -80 3280 80 {lab=OK}
N 3320 -50 3320 50 {lab=ORB}
N 3320 -110 3320 -160 {lab=VDIG}
N 3320 -80 3380 -80 {lab=VDIG}
N 3380 -80 3380 -160 {lab=VDIG}
N 3320 -160 3580 -160 {lab=VDIG}
C {devices/lab_pin.sym} 3320 -160 0 0 {name=l16 sig_type=std_logic lab=VDIG}
N 3320 110 3320 300 {lab=VSS}
N 3320 80 3380 80 {lab=VSS}
N 3380 80 3380 300 {lab=VSS}
T {ok swings to the rail, so
thick oxide; no static current} 3340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -80 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3320 0 3480 0 {lab=ORB}
C {devices/lab_wire.sym} 3400 0 0 0 {name=l17 sig_type=std_logic lab=ORB}
N 3480 -80 3480 80 {lab=ORB}
N 3520 -50 3520 50 {lab=PORB}
N 3520 -110 3520 -160 {lab=VDIG}
N 3520 -80 3580 -80 {lab=VDIG}
N 3580 -80 3580 -160 {lab=VDIG}
N 3520 110 3520 300 {lab=VSS}
N 3520 80 3580 80 {lab=VSS}
N 3580 80 3580 300 {lab=VSS}
N 3520 0 3640 0 {lab=PORB}
T {low while vdig is under the
por threshold or the rail is
absent; clears the controller} 3540 130 0 0 0.2 0.2 {}
