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
C {devices/iopin.sym} 3420 200 0 0 {name=p5 lab=IB_BG}
C {devices/iopin.sym} 3720 200 0 0 {name=p6 lab=IB_OTA}
N -500 -500 3820 -500 {lab=VRECT}
N -500 500 3820 500 {lab=VSS}
T {release detector} -100 -580 0 0 0.3 0.3 {}
T {start-up} 1300 -580 0 0 0.3 0.3 {}
T {peaking core} 1900 -580 0 0 0.3 0.3 {}
T {output mirror} 2850 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPD L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=PG}
N 20 -500 20 -430 {lab=VRECT}
N 20 -400 120 -400 {lab=VRECT}
N 120 -400 120 -500 {lab=VRECT}
N 20 -370 20 -200 {lab=D}
T {copy of mpb, outruns the holder
once the core carries 0.5 ua} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -170 0 0 {name=MLN1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MLN2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 70 0 0 {name=MLN3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 190 0 0 {name=MLN4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -140 20 -80 {}
N 20 -20 20 40 {}
N 20 100 20 160 {}
N 20 220 20 500 {lab=VSS}
N -20 -170 -60 -170 {lab=SU}
N -20 -50 -60 -50 {lab=SU}
N -20 70 -60 70 {lab=SU}
N -20 190 -60 190 {lab=SU}
N -60 -170 -60 260 {lab=SU}
C {devices/lab_pin.sym} -60 260 0 0 {name=l2 sig_type=std_logic lab=SU}
N 20 -170 120 -170 {lab=VSS}
N 20 -50 120 -50 {lab=VSS}
N 20 70 120 70 {lab=VSS}
N 20 190 120 190 {lab=VSS}
N 120 -170 120 500 {lab=VSS}
T {latch holder, four long
in series, under 0.5 ua
at 2.5 v} -330 -80 0 0 0.2 0.2 {}
N 20 -300 240 -300 {lab=D}
N 240 -300 480 -300 {lab=D}
N 480 -300 720 -300 {lab=D}
N 720 -300 980 -300 {lab=D}
C {devices/lab_wire.sym} 860 -300 0 0 {name=l3 sig_type=std_logic lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -240 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 240 -300 240 -270 {lab=D}
N 240 -210 240 500 {lab=VSS}
T {about 2 pf, power-up bias
and a 2 us kick, past the
core's first swing} 255 -195 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 -240 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 480 -300 480 -270 {lab=D}
N 480 -210 480 500 {lab=VSS}
T {wire estimate} 495 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MNR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l4 sig_type=std_logic lab=ENRB}
N 720 -300 720 -230 {lab=D}
N 720 -170 720 500 {lab=VSS}
N 720 -200 820 -200 {lab=VSS}
N 820 -200 820 500 {lab=VSS}
T {rearms while
disabled} 730 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1020 -500 1020 -430 {lab=VRECT}
N 1020 330 1020 500 {lab=VSS}
N 1020 -370 1020 270 {lab=SU}
N 980 -400 980 300 {lab=D}
N 1020 -400 1120 -400 {lab=VRECT}
N 1120 -400 1120 -500 {lab=VRECT}
N 1020 300 1120 300 {lab=VSS}
N 1120 300 1120 500 {lab=VSS}
T {minimum inverter,
closes the latch} 1130 330 0 0 0.2 0.2 {}
N 1020 0 1200 0 {lab=SU}
N 1200 0 1340 0 {lab=SU}
C {devices/lab_wire.sym} 1290 0 0 0 {name=l5 sig_type=std_logic lab=SU}
C {devices/capa.sym} 1200 30 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1200 60 1200 500 {lab=VSS}
T {wire estimate} 1215 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=MSE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=MST L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l6 sig_type=std_logic lab=ENRB}
N 1420 -500 1420 -430 {lab=VRECT}
N 1420 -400 1520 -400 {lab=VRECT}
N 1520 -400 1520 -500 {lab=VRECT}
N 1420 -370 1420 -230 {}
N 1340 0 1340 -200 {lab=SU}
N 1340 -200 1380 -200 {lab=SU}
N 1420 -200 1520 -200 {lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 1420 -170 1420 -100 {lab=Y}
T {no start-up path
while disabled} 1440 -350 0 0 0.2 0.2 {}
T {kick into y, about
1 ua at 1.5 v} 1440 -150 0 0 0.2 0.2 {}
N 1420 -100 1720 -100 {lab=Y}
N 1720 -100 1900 -100 {lab=Y}
N 1900 -100 2520 -100 {lab=Y}
C {devices/lab_wire.sym} 1580 -100 0 0 {name=l8 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -40 0 0 {name=MNE1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l9 sig_type=std_logic lab=ENRB}
N 1720 -100 1720 -70 {lab=Y}
N 1720 -10 1720 500 {lab=VSS}
N 1720 -40 1830 -40 {lab=VSS}
N 1830 -40 1830 500 {lab=VSS}
T {core gate low
while disabled} 1730 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -70 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 1900 -40 1900 500 {lab=VSS}
T {wire estimate} 1915 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -400 0 0 {name=MPE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l10 sig_type=std_logic lab=ENR}
N 1920 -500 1920 -430 {lab=VRECT}
N 1920 -400 2000 -400 {lab=VRECT}
N 2000 -400 2000 -500 {lab=VRECT}
N 1920 -370 1920 -300 {lab=PG}
N 1920 -300 2100 -300 {lab=PG}
T {holds the core
off} 1930 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -400 0 0 {name=MPB L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2100 -500 2100 -430 {lab=VRECT}
N 2100 -400 2200 -400 {lab=VRECT}
N 2200 -400 2200 -500 {lab=VRECT}
N 2060 -400 2060 -340 {lab=PG}
N 2060 -340 2100 -340 {lab=PG}
N 2100 -370 2100 370 {lab=PG}
C {devices/lab_wire.sym} 2270 -340 0 0 {name=l11 sig_type=std_logic lab=PG}
T {mirror diode, vsg 1.2 v at ss
so the core runs from 1.5 v} 2210 -475 0 0 0.2 0.2 {}
C {devices/capa.sym} 2040 30 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 2100 0 2040 0 {lab=PG}
N 2040 60 2040 400 {lab=VSS}
T {wire
estimate} 1945 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 400 0 1 {name=MN2 L=2 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2100 430 2100 500 {lab=VSS}
N 2100 400 2040 400 {lab=VSS}
N 2040 400 2040 500 {lab=VSS}
T {eight units, k = 8} 2200 250 0 0 0.2 0.2 {}
N 2100 -340 2440 -340 {lab=PG}
N 2440 -340 2440 -400 {lab=PG}
N 2440 -400 2480 -400 {lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -400 0 0 {name=MPA L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2520 -500 2520 -430 {lab=VRECT}
N 2520 -400 2620 -400 {lab=VRECT}
N 2620 -400 2620 -500 {lab=VRECT}
N 2520 -370 2520 -280 {lab=X}
T {1:1 copy into the peaking leg,
long for rail rejection} 2630 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -250 0 0 {name=R1 W=1 L=345 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -250 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 2520 -220 2520 370 {lab=Y}
T {i r1 = n vt ln 8
sets 1 ua,
about 110 k} 2535 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 400 0 1 {name=MN1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2520 430 2520 500 {lab=VSS}
N 2520 400 2460 400 {lab=VSS}
N 2460 400 2460 500 {lab=VSS}
N 2520 -310 2660 -310 {lab=X}
C {devices/lab_wire.sym} 2600 -310 0 0 {name=l24 sig_type=std_logic lab=X}
N 2660 -310 2660 400 {lab=X}
N 2660 400 2560 400 {lab=X}
N 2520 300 2180 300 {lab=Y}
N 2180 300 2180 400 {lab=Y}
N 2180 400 2140 400 {lab=Y}
T {unit, wide for weak
inversion so the loop
gain is 1 - ln 8} 2540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -400 0 0 {name=MPC L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l13 sig_type=std_logic lab=PG}
N 2920 -500 2920 -430 {lab=VRECT}
N 2920 -400 3020 -400 {lab=VRECT}
N 3020 -400 3020 -500 {lab=VRECT}
N 2920 -370 2920 370 {lab=YO}
T {core copy into
the output diode} 3030 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 400 0 0 {name=MNO L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2920 430 2920 500 {lab=VSS}
N 2880 400 2880 340 {lab=YO}
N 2880 340 2920 340 {lab=YO}
N 2920 400 3020 400 {lab=VSS}
N 3020 400 3020 500 {lab=VSS}
T {output diode, long
for pin independence} 2680 440 0 0 0.2 0.2 {}
N 2920 -60 3120 -60 {lab=YO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 0 0 0 {name=MNE2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l14 sig_type=std_logic lab=ENRB}
N 3120 -60 3120 -30 {lab=YO}
N 3120 30 3120 500 {lab=VSS}
N 3120 0 3220 0 {lab=VSS}
N 3220 0 3220 500 {lab=VSS}
T {output gates low
while disabled} 3130 50 0 0 0.2 0.2 {}
N 2920 110 3020 110 {lab=YO}
N 3020 110 3020 140 {lab=YO}
C {devices/lab_wire.sym} 2980 110 0 0 {name=l15 sig_type=std_logic lab=YO}
C {devices/capa.sym} 3020 170 0 0 {name=C3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 3020 200 3020 400 {lab=VSS}
T {wire estimate} 3035 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=MO1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l16 sig_type=std_logic lab=YO}
N 3420 370 3420 200 {lab=IB_BG}
N 3420 430 3420 500 {lab=VSS}
N 3420 400 3520 400 {lab=VSS}
N 3520 400 3520 500 {lab=VSS}
T {copy of mno} 3430 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 400 0 0 {name=MO2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l17 sig_type=std_logic lab=YO}
N 3720 370 3720 200 {lab=IB_OTA}
N 3720 430 3720 500 {lab=VSS}
N 3720 400 3820 400 {lab=VSS}
N 3820 400 3820 500 {lab=VSS}
T {copy of mno} 3730 300 0 0 0.2 0.2 {}
