v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VRECT}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -250 -80 0 0 {name=p3 lab=SELR_VBG}
C {devices/ipin.sym} 280 -80 0 0 {name=p4 lab=SELR_VREF}
C {devices/iopin.sym} 2400 -390 0 1 {name=p5 lab=VBG}
C {devices/iopin.sym} 3640 -300 0 1 {name=p6 lab=VREF}
C {devices/iopin.sym} 4700 40 0 0 {name=p7 lab=TPAD}
N -300 -400 2120 -400 {lab=VRECT}
N -300 400 4600 400 {lab=VSS}
T {interlock} -100 -480 0 0 0.3 0.3 {}
T {bandgap path} 2300 -480 0 0 0.3 0.3 {}
T {reference path} 3640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MPVGI L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MNVGI L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 -400 20 -280 {lab=VRECT}
N 20 130 20 400 {lab=VSS}
N 20 -220 20 70 {lab=SGB}
N -20 -250 -20 100 {lab=SELR_VBG}
N -250 -80 -20 -80 {lab=SELR_VBG}
N 20 -250 120 -250 {lab=VRECT}
N 120 -250 120 -400 {lab=VRECT}
N 20 100 120 100 {lab=VSS}
N 120 100 120 400 {lab=VSS}
N 20 -80 80 -80 {lab=SGB}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l1 sig_type=std_logic lab=SGB}
T {minimum
inverter} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=MPVRI L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MNVRI L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 420 -400 420 -280 {lab=VRECT}
N 420 130 420 400 {lab=VSS}
N 420 -220 420 70 {lab=SRB}
N 380 -250 380 100 {lab=SELR_VREF}
N 280 -80 380 -80 {lab=SELR_VREF}
N 420 -250 520 -250 {lab=VRECT}
N 520 -250 520 -400 {lab=VRECT}
N 420 100 520 100 {lab=VSS}
N 520 100 520 400 {lab=VSS}
N 420 -80 480 -80 {lab=SRB}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l2 sig_type=std_logic lab=SRB}
T {minimum
inverter} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -250 0 0 {name=MPGA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MPGB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MNGA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 240 0 0 {name=MNGB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 820 -400 820 -280 {lab=VRECT}
N 1020 -400 1020 -280 {lab=VRECT}
N 820 -220 1020 -220 {lab=ONBG}
N 820 -220 820 70 {lab=ONBG}
N 820 130 820 210 {}
N 820 270 820 400 {lab=VSS}
N 820 -250 920 -250 {lab=VRECT}
N 920 -250 920 -400 {lab=VRECT}
N 1020 -250 1120 -250 {lab=VRECT}
N 1120 -250 1120 -400 {lab=VRECT}
N 820 100 920 100 {lab=VSS}
N 820 240 920 240 {lab=VSS}
N 920 100 920 400 {lab=VSS}
N 780 -250 780 100 {lab=SELR_VBG}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l3 sig_type=std_logic lab=SELR_VBG}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l4 sig_type=std_logic lab=SRB}
C {devices/lab_pin.sym} 780 240 0 0 {name=l5 sig_type=std_logic lab=SRB}
N 820 -80 1180 -80 {lab=ONBG}
C {devices/lab_wire.sym} 1080 -80 0 0 {name=l6 sig_type=std_logic lab=ONBG}
T {minimum nand, n side
doubled for the stack} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -250 0 0 {name=MPG L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MNG L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1220 -400 1220 -280 {lab=VRECT}
N 1220 130 1220 400 {lab=VSS}
N 1220 -220 1220 70 {lab=ONG}
N 1180 -250 1180 100 {lab=ONBG}
N 1220 -250 1320 -250 {lab=VRECT}
N 1320 -250 1320 -400 {lab=VRECT}
N 1220 100 1320 100 {lab=VSS}
N 1320 100 1320 400 {lab=VSS}
N 1220 -80 1280 -80 {lab=ONG}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l7 sig_type=std_logic lab=ONG}
T {minimum
inverter} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -250 0 0 {name=MPRA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -250 0 0 {name=MPRB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 100 0 0 {name=MNRA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 240 0 0 {name=MNRB L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1620 -400 1620 -280 {lab=VRECT}
N 1820 -400 1820 -280 {lab=VRECT}
N 1620 -220 1820 -220 {lab=ONBR}
N 1620 -220 1620 70 {lab=ONBR}
N 1620 130 1620 210 {}
N 1620 270 1620 400 {lab=VSS}
N 1620 -250 1720 -250 {lab=VRECT}
N 1720 -250 1720 -400 {lab=VRECT}
N 1820 -250 1920 -250 {lab=VRECT}
N 1920 -250 1920 -400 {lab=VRECT}
N 1620 100 1720 100 {lab=VSS}
N 1620 240 1720 240 {lab=VSS}
N 1720 100 1720 400 {lab=VSS}
N 1580 -250 1580 100 {lab=SELR_VREF}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l8 sig_type=std_logic lab=SELR_VREF}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l9 sig_type=std_logic lab=SGB}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l10 sig_type=std_logic lab=SGB}
N 1620 -80 1980 -80 {lab=ONBR}
C {devices/lab_wire.sym} 1880 -80 0 0 {name=l11 sig_type=std_logic lab=ONBR}
T {minimum nand, n side
doubled for the stack} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -250 0 0 {name=MPR L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 -400 2020 -280 {lab=VRECT}
N 2020 130 2020 400 {lab=VSS}
N 2020 -220 2020 70 {lab=ONR}
N 1980 -250 1980 100 {lab=ONBR}
N 2020 -250 2120 -250 {lab=VRECT}
N 2120 -250 2120 -400 {lab=VRECT}
N 2020 100 2120 100 {lab=VSS}
N 2120 100 2120 400 {lab=VSS}
N 2020 -80 2080 -80 {lab=ONR}
C {devices/lab_pin.sym} 2080 -80 0 1 {name=l12 sig_type=std_logic lab=ONR}
T {minimum
inverter} 2040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -360 0 0 {name=RS W=1 L=750 model=res_high_po spiceprefix=X mult=1}
N 2400 -390 2500 -390 {lab=VBG}
C {devices/lab_pin.sym} 2480 -360 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {about 240 k, keeps pad charge
off vbg, pad pole near 13 khz} 2250 -330 0 0 0.2 0.2 {}
N 2500 -330 2500 -300 {lab=VBGR}
N 2500 -300 2600 -300 {lab=VBGR}
N 2600 -300 2820 -300 {lab=VBGR}
N 2820 -300 3120 -300 {lab=VBGR}
N 3120 -300 3300 -300 {lab=VBGR}
C {devices/capa.sym} 2600 -270 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 2600 -240 2600 400 {lab=VSS}
T {wire estimate} 2615 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -240 0 0 {name=MNG1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -240 2 1 {name=MPG1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2820 -300 2820 -270 {lab=VBGR}
N 3120 -300 3120 -270 {lab=VBGR}
N 3120 -240 3300 -240 {lab=VBGR}
N 3300 -240 3300 -300 {lab=VBGR}
N 2820 -210 2820 -150 {lab=MG}
N 3120 -210 3120 -150 {lab=MG}
N 2820 -150 3120 -150 {lab=MG}
N 3120 -150 3380 -150 {lab=MG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -60 0 0 {name=MNG2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -60 2 1 {name=MPG2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2820 -150 2820 -90 {lab=MG}
N 3120 -150 3120 -90 {lab=MG}
N 2820 -30 2820 40 {lab=TPAD}
N 3120 -30 3120 40 {lab=TPAD}
N 2820 40 3120 40 {lab=TPAD}
N 3120 -60 3300 -60 {lab=TPAD}
N 3300 -60 3300 40 {lab=TPAD}
N 3120 40 3300 40 {lab=TPAD}
N 3300 40 3720 40 {lab=TPAD}
N 2780 -240 2780 -60 {lab=ONG}
N 2780 -120 2740 -120 {lab=ONG}
C {devices/lab_pin.sym} 2740 -120 0 0 {name=l14 sig_type=std_logic lab=ONG}
C {devices/lab_pin.sym} 3080 -240 0 0 {name=l15 sig_type=std_logic lab=ONBG}
C {devices/lab_pin.sym} 3080 -60 0 0 {name=l16 sig_type=std_logic lab=ONBG}
N 2820 -240 2920 -240 {lab=VSS}
C {devices/lab_pin.sym} 2920 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 2820 -60 2920 -60 {lab=VSS}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {series n half,
weak near 1.24 v} 2830 -200 0 0 0.2 0.2 {}
T {as mng1} 2830 -20 0 0 0.2 0.2 {}
T {well on its outer node,
no body effect at ss 1.9 v} 3130 -200 0 0 0.2 0.2 {}
T {well on the pad, reverse
biased while grounded} 3130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -120 0 0 {name=MSG L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -120 0 0 {name=l19 sig_type=std_logic lab=ONBG}
N 3380 -90 3380 -70 {lab=VSS}
N 3380 -120 3480 -120 {lab=VSS}
N 3480 -120 3480 -70 {lab=VSS}
N 3480 -70 3380 -70 {lab=VSS}
C {devices/lab_pin.sym} 3380 -70 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {shunt while open, low
enough to soak a pad step} 3350 -30 0 0 0.2 0.2 {}
N 3640 -300 3720 -300 {lab=VREF}
N 3720 -300 4020 -300 {lab=VREF}
N 4020 -300 4200 -300 {lab=VREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -240 0 0 {name=MNR1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -240 2 1 {name=MPR1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3720 -300 3720 -270 {lab=VREF}
N 4020 -300 4020 -270 {lab=VREF}
N 4020 -240 4200 -240 {lab=VREF}
N 4200 -240 4200 -300 {lab=VREF}
N 3720 -210 3720 -150 {lab=MR}
N 4020 -210 4020 -150 {lab=MR}
N 3720 -150 4020 -150 {lab=MR}
N 4020 -150 4280 -150 {lab=MR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -60 0 0 {name=MNR2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -60 2 1 {name=MPR2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3720 -150 3720 -90 {lab=MR}
N 4020 -150 4020 -90 {lab=MR}
N 3720 -30 3720 40 {lab=TPAD}
N 4020 -30 4020 40 {lab=TPAD}
N 3720 40 4020 40 {lab=TPAD}
N 4020 -60 4200 -60 {lab=TPAD}
N 4200 -60 4200 40 {lab=TPAD}
N 4020 40 4200 40 {lab=TPAD}
N 4200 40 4600 40 {lab=TPAD}
N 4600 40 4700 40 {lab=TPAD}
N 3680 -240 3680 -60 {lab=ONR}
N 3680 -120 3640 -120 {lab=ONR}
C {devices/lab_pin.sym} 3640 -120 0 0 {name=l21 sig_type=std_logic lab=ONR}
C {devices/lab_pin.sym} 3980 -240 0 0 {name=l22 sig_type=std_logic lab=ONBR}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l23 sig_type=std_logic lab=ONBR}
N 3720 -240 3820 -240 {lab=VSS}
C {devices/lab_pin.sym} 3820 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 3720 -60 3820 -60 {lab=VSS}
C {devices/lab_pin.sym} 3820 -60 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {as mng1} 3730 -200 0 0 0.2 0.2 {}
T {as mng1} 3730 -20 0 0 0.2 0.2 {}
T {well on its outer
node, as mpg1} 4030 -200 0 0 0.2 0.2 {}
T {as mpg2} 4030 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4260 -120 0 0 {name=MSR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4240 -120 0 0 {name=l26 sig_type=std_logic lab=ONBR}
N 4280 -90 4280 -70 {lab=VSS}
N 4280 -120 4380 -120 {lab=VSS}
N 4380 -120 4380 -70 {lab=VSS}
N 4380 -70 4280 -70 {lab=VSS}
C {devices/lab_pin.sym} 4280 -70 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {as msg} 4250 -30 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 70 0 0 {name=C1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
N 4600 100 4600 400 {lab=VSS}
T {wire estimate} 4615 95 0 0 0.2 0.2 {}
