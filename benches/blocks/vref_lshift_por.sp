vref_lshift power-on reset, levels and static current

* rail through the shared source impedance, VDIG 20 us late and gone again at 120 us
vrail src 0 pwl(0 0 10u {vdd})
rsrc src s1 1
lsrc s1 vrect 1n
vdig vdig 0 pwl(0 0 20u 0 30u {vdig} 120u {vdig} 130u 0)

* x1 input tied to VDIG, x2 toggled with 1 ns edges, x3 input low
vr1 vrect r1 0
vd1 vdig d1 0
x1 r1 d1 0 d1 out1 outb1 porb1 vref_lshift
vr2 vrect r2 0
vd2 vdig d2 0
vin in2 0 pwl(0 0 50u 0 50.001u {vdig} 70u {vdig} 70.001u 0 90u 0 90.001u {vdig})
x2 r2 d2 0 in2 out2 outb2 porb2 vref_lshift
vr3 vrect r3 0
vd3 vdig d3 0
x3 r3 d3 0 0 out3 outb3 porb3 vref_lshift

* gate loads of the consumers
cl1 out1 0 20f
cl2 out2 0 20f
cl3 out3 0 20f
clb1 outb1 0 20f
clb2 outb2 0 20f
clb3 outb3 0 20f

.tran 2n 140u
.control
run
meas tran vr_final find v(vrect) at=15u
let half = vr_final/2
meas tran t_por when v(x1.rst)=half fall=1
meas tran por_rise_v find v(vdig) when v(x1.rst)=half fall=1
meas tran por_fall_v find v(vdig) when v(x1.rst)=half rise=1 from=100u
let t_pre = t_por - 0.2u
meas tran out1_pre_por_max max v(out1) from=0 to=t_pre
meas tran out3_max max v(out3) from=0 to=140u
meas tran out1_high find v(out1) at=45u
meas tran out1_after find v(out1) at=138u
meas tran outb1_after find v(outb1) at=138u
meas tran out2_high find v(out2) at=65u
meas tran out2_low find v(out2) at=85u
meas tran outb2_high find v(outb2) at=85u
meas tran t_in when v(in2)=0.9 rise=1
meas tran t_out when v(out2)=half rise=1 from=49u
let delay_ns = (t_out - t_in)*1e9
echo "delay_ns = $&delay_ns"
meas tran i_novdig avg i(vr1) from=14u to=19u
meas tran i_hi avg i(vr2) from=60u to=69u
meas tran i_lo avg i(vr2) from=80u to=89u
meas tran id_hi avg i(vd2) from=60u to=69u
meas tran id_lo avg i(vd2) from=80u to=89u
let novdig_na = i_novdig*1e9
let high_na = (i_hi + id_hi)*1e9
let low_na = (i_lo + id_lo)*1e9
echo "static_novdig_na = $&novdig_na"
echo "static_in_high_na = $&high_na"
echo "static_in_low_na = $&low_na"
.endc
.end
