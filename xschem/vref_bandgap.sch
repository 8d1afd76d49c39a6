v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} -300 600 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -200 0 1 {name=p3 lab=IB_BG}
C {devices/opin.sym} 5000 0 0 0 {name=p4 lab=VBG}
N -300 -600 2620 -600 {lab=VREF}
N -300 600 4900 600 {lab=VSS}
T {bias} 0 -680 0 0 0.3 0.3 {}
T {start-up} 600 -680 0 0 0.3 0.3 {}
T {amplifier} 1500 -680 0 0 0.3 0.3 {}
T {output} 2400 -680 0 0 0.3 0.3 {}
T {core} 3100 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -450 0 1 {name=M8 L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=M9 L=1 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 100 -600 100 -480 {lab=VREF}
N 320 -600 320 -480 {lab=VREF}
N 100 -450 20 -450 {lab=VREF}
N 20 -450 20 -600 {lab=VREF}
N 320 -450 420 -450 {lab=VREF}
N 420 -450 420 -600 {lab=VREF}
N 140 -450 280 -450 {lab=IB_BG}
N 210 -450 210 -390 {lab=IB_BG}
N 210 -390 100 -390 {lab=IB_BG}
N 100 -420 100 -200 {lab=IB_BG}
N 100 -200 -300 -200 {lab=IB_BG}
T {diode for the
1 ua bias sink} -200 -470 0 0 0.2 0.2 {}
T {copies 1 ua to
the nmos diode} 430 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M10 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -420 320 420 {lab=NBIAS}
N 280 450 280 390 {lab=NBIAS}
N 280 390 320 390 {lab=NBIAS}
N 320 480 320 600 {lab=VSS}
N 320 450 420 450 {lab=VSS}
N 420 450 420 600 {lab=VSS}
N 320 300 380 300 {lab=NBIAS}
C {devices/lab_pin.sym} 380 300 0 1 {name=l1 sig_type=std_logic lab=NBIAS}
T {tail reference,
same unit as m5} 430 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=M12 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l2 sig_type=std_logic lab=VBG}
N 720 -600 720 -480 {lab=VREF}
N 720 -450 800 -450 {lab=VREF}
N 800 -450 800 -600 {lab=VREF}
N 720 -420 720 -360 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -330 0 0 {name=M17 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l33 sig_type=std_logic lab=VBG}
N 720 -330 800 -330 {lab=VREF}
N 800 -330 800 -450 {lab=VREF}
N 720 -300 720 170 {lab=SU}
T {lvt pull-up, two of l 8 in series
for low leakage: su stays at vref
while vbg is under 0.63 v (ss, 0 c,
vref on a 1.3 v floor), off at the
working vbg} 830 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M13 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l3 sig_type=std_logic lab=VBG}
N 720 230 720 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 290 0 0 {name=M18 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 0 {name=l34 sig_type=std_logic lab=VBG}
N 720 320 720 350 {}
N 720 410 720 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 380 0 0 {name=l35 sig_type=std_logic lab=VBG}
N 720 200 800 200 {lab=VSS}
N 720 290 800 290 {lab=VSS}
N 720 380 800 380 {lab=VSS}
N 800 200 800 290 {lab=VSS}
N 800 290 800 380 {lab=VSS}
N 800 380 800 600 {lab=VSS}
T {weak pull-down on vbg,
three in series; releases su
only where the core gives the
pair several mv against its offset} 810 230 0 0 0.2 0.2 {}
N 720 0 900 0 {lab=SU}
N 900 0 900 200 {lab=SU}
N 900 200 930 200 {lab=SU}
C {devices/lab_wire.sym} 810 0 0 0 {name=l4 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 970 170 970 120 {lab=OUT1}
C {devices/lab_pin.sym} 970 120 0 0 {name=l5 sig_type=std_logic lab=OUT1}
N 970 230 970 300 {lab=KICK}
N 970 200 1050 200 {lab=VSS}
N 1050 200 1050 600 {lab=VSS}
T {switches the kick onto
out1 in the zero state} 1060 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -510 0 0 {name=R5 W=1.41 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -510 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 1700 -600 1700 -540 {lab=VREF}
N 1700 -480 1700 -430 {}
T {100 k degeneration,
cuts the load offset} 1420 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -400 0 1 {name=M3 L=0.5 W=280 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1700 -400 1620 -400 {lab=VREF}
N 1620 -400 1620 -600 {lab=VREF}
N 1740 -400 2060 -400 {lab=MIR}
N 1900 -400 1900 -340 {lab=MIR}
N 1900 -340 1700 -340 {lab=MIR}
C {devices/lab_wire.sym} 1800 -340 0 0 {name=l7 sig_type=std_logic lab=MIR}
N 1700 -370 1700 -230 {lab=MIR}
N 1900 -340 1960 -340 {lab=MIR}
C {devices/capa.sym} 1960 -310 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1960 -280 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wide and short, low
vsg on 1.5 v} 1420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -510 0 0 {name=R6 W=1.41 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -510 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 2100 -600 2100 -540 {lab=VREF}
N 2100 -480 2100 -430 {}
T {matches r5} 2115 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -400 0 0 {name=M4 L=0.5 W=280 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -400 2240 -400 {lab=VREF}
N 2240 -400 2240 -600 {lab=VREF}
N 2100 -370 2100 -230 {lab=OUT1}
T {matches m3} 2115 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -200 0 0 {name=M1 L=8 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -40 0 0 {name=M14 L=8 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1700 -170 1700 -70 {}
N 1700 -10 1700 120 {lab=TAIL}
N 1660 -200 1660 -40 {lab=INN}
C {devices/lab_pin.sym} 1660 -120 0 0 {name=l9 sig_type=std_logic lab=INN}
N 1700 -200 1780 -200 {lab=VSS}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 1700 -40 1780 -40 {lab=VSS}
C {devices/lab_pin.sym} 1780 -40 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {two in series, 336 um2
for offset, vgs raised
for headroom} 1440 -230 0 0 0.2 0.2 {}
T {lower half of m1} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -200 0 0 {name=M2 L=8 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -40 0 0 {name=M15 L=8 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2100 -170 2100 -70 {}
N 2100 -10 2100 120 {lab=TAIL}
N 2060 -200 2060 -40 {lab=INP}
C {devices/lab_pin.sym} 2060 -120 0 0 {name=l12 sig_type=std_logic lab=INP}
N 2100 -200 2180 -200 {lab=VSS}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 2100 -40 2180 -40 {lab=VSS}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {matches m1 and m14} 2110 -160 0 0 0.2 0.2 {}
T {lower half of m2} 2110 0 0 0 0.2 0.2 {}
N 1700 120 1820 120 {lab=TAIL}
N 1820 120 1980 120 {lab=TAIL}
N 1980 120 2100 120 {lab=TAIL}
C {devices/lab_wire.sym} 1900 120 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1840 250 0 1 {name=M5 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 250 0 0 {name=M6 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 120 1820 220 {lab=TAIL}
N 1980 120 1980 220 {lab=TAIL}
N 1820 280 1820 600 {lab=VSS}
N 1980 280 1980 600 {lab=VSS}
N 1860 250 1940 250 {lab=NBIAS}
N 1900 250 1900 320 {lab=NBIAS}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l16 sig_type=std_logic lab=NBIAS}
N 1820 250 1760 250 {lab=VSS}
N 1760 250 1760 600 {lab=VSS}
N 1980 250 2040 250 {lab=VSS}
N 2040 250 2040 600 {lab=VSS}
T {two tail units
for 2 ua} 2050 280 0 0 0.2 0.2 {}
N 2100 -300 2260 -300 {lab=OUT1}
N 2260 -300 2360 -300 {lab=OUT1}
N 2360 -300 2440 -300 {lab=OUT1}
N 2440 -300 2440 -450 {lab=OUT1}
N 2440 -450 2480 -450 {lab=OUT1}
C {devices/lab_wire.sym} 2180 -300 0 0 {name=l17 sig_type=std_logic lab=OUT1}
C {devices/capa.sym} 2260 -270 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 2260 -240 2260 600 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -450 0 0 {name=M7 L=0.5 W=196 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 -600 2520 -480 {lab=VREF}
N 2520 -450 2620 -450 {lab=VREF}
N 2620 -450 2620 -600 {lab=VREF}
N 2520 -420 2520 0 {lab=VBG}
T {output device, its vsg
matches the degenerated load} 2630 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2360 -200 0 0 {name=R4 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 2360 -300 2360 -230 {lab=OUT1}
N 2360 -170 2360 -140 {}
T {nulling resistor} 2540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 -110 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2360 -80 2360 0 {lab=VBG}
T {miller capacitor,
bottom plate on vbg} 2540 -150 0 0 0.2 0.2 {}
N 2360 0 2520 0 {lab=VBG}
N 2520 0 2700 0 {lab=VBG}
N 2700 0 3100 0 {lab=VBG}
N 3100 0 3400 0 {lab=VBG}
N 3400 0 5000 0 {lab=VBG}
C {devices/capa.sym} 2700 30 0 0 {name=C2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 2700 60 2700 600 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 80 0 0 {name=R1 W=1.41 L=773 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3080 80 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 3100 0 3100 50 {lab=VBG}
N 3100 110 3100 420 {lab=INP}
T {length sets the
zero-tc vbg} 3115 120 0 0 0.2 0.2 {}
N 3100 300 3200 300 {lab=INP}
C {devices/lab_wire.sym} 3150 300 0 0 {name=l20 sig_type=std_logic lab=INP}
C {devices/capa.sym} 3200 330 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 3200 360 3200 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 3080 450 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3060 450 3060 600 {lab=VSS}
N 3100 480 3100 600 {lab=VSS}
T {unit diode} 3120 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 80 0 0 {name=R2 W=1.41 L=773 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3380 80 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 3400 0 3400 50 {lab=VBG}
N 3400 110 3400 200 {lab=INN}
T {matches r1} 3415 120 0 0 0.2 0.2 {}
N 3400 160 3300 160 {lab=INN}
C {devices/lab_wire.sym} 3350 160 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/capa.sym} 3300 190 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 3300 220 3300 600 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 230 0 0 {name=R3 W=2.85 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3380 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 3400 260 3400 350 {lab=EB}
T {dvbe over r3 gives 3 ua a branch,
area for matching} 3415 270 0 0 0.2 0.2 {}
N 3400 350 3500 350 {lab=EB}
C {devices/lab_wire.sym} 3450 350 0 0 {name=l25 sig_type=std_logic lab=EB}
N 3500 350 3680 350 {lab=EB}
N 3680 350 3860 350 {lab=EB}
N 3860 350 4040 350 {lab=EB}
N 4040 350 4220 350 {lab=EB}
N 4220 350 4400 350 {lab=EB}
N 4400 350 4580 350 {lab=EB}
N 4580 350 4760 350 {lab=EB}
N 4760 350 4900 350 {lab=EB}
C {sky130_fd_pr/pnp_05v5.sym} 3480 450 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3500 350 3500 420 {lab=EB}
N 3460 450 3460 600 {lab=VSS}
N 3500 480 3500 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 3660 450 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3680 350 3680 420 {lab=EB}
N 3640 450 3640 600 {lab=VSS}
N 3680 480 3680 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 3840 450 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 3860 350 3860 420 {lab=EB}
N 3820 450 3820 600 {lab=VSS}
N 3860 480 3860 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4020 450 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4040 350 4040 420 {lab=EB}
N 4000 450 4000 600 {lab=VSS}
N 4040 480 4040 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4200 450 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4220 350 4220 420 {lab=EB}
N 4180 450 4180 600 {lab=VSS}
N 4220 480 4220 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4380 450 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4400 350 4400 420 {lab=EB}
N 4360 450 4360 600 {lab=VSS}
N 4400 480 4400 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4560 450 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4580 350 4580 420 {lab=EB}
N 4540 450 4540 600 {lab=VSS}
N 4580 480 4580 600 {lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 4740 450 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
N 4760 350 4760 420 {lab=EB}
N 4720 450 4720 600 {lab=VSS}
N 4760 480 4760 600 {lab=VSS}
T {eight units make the 8x diode, each its
own instance for its own mismatch draw} 3700 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 380 0 0 {name=C6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 4900 410 4900 600 {lab=VSS}
T {wire estimates on
mir, vbg, out1, inp, inn and eb} 4700 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 330 0 0 {name=M16 L=2 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 930 330 0 0 {name=l26 sig_type=std_logic lab=NBIAS}
C {devices/lab_wire.sym} 970 280 0 0 {name=l27 sig_type=std_logic lab=KICK}
N 970 360 970 600 {lab=VSS}
N 970 330 1050 330 {lab=VSS}
T {three tail units,
a current-limited kick} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M19 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l28 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l29 sig_type=std_logic lab=MIR}
N 1420 170 1420 120 {lab=MIR}
N 1420 200 1500 200 {lab=VSS}
N 1500 200 1500 600 {lab=VSS}
N 1420 230 1420 300 {lab=HOLD}
C {devices/lab_wire.sym} 1420 280 0 0 {name=l30 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 330 0 0 {name=M20 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l31 sig_type=std_logic lab=NBIAS}
N 1420 360 1420 600 {lab=VSS}
N 1420 330 1500 330 {lab=VSS}
T {holds mir at its bias
while the kick runs} 1510 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -300 2 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1820 -340 1820 -330 {lab=MIR}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {same as c1, so a vref
ramp moves out1 along} 1835 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -400 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2300 -600 2300 -430 {lab=VREF}
N 2300 -370 2300 -300 {lab=OUT1}
T {keeps m7 off while
vref ramps} 2310 -540 0 0 0.2 0.2 {}
