netlist for the split rule
.subckt stage vdd vss g out
xmd g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1 w=10 nf=1
xmp out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1 w=100 nf=4
xms sense g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1 w=10
+ nf=1
xrf g mid vss sky130_fd_pr__res_high_po_0p35 l=10
cc g vss 1p
mn out vss vss vss nmos1 w=1u l=1u
.ends stage
.subckt other g
xm1 a g b b sky130_fd_pr__nfet_01v8 l=1 w=1
.ends other
.subckt quoted vdd g out
xmq out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
.ends quoted
