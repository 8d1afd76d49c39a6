zarin_vref output noise
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 dc {vdd} ac 1
ineighbour vrect 0 20m
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.control
optran 1 0 1 100n 150u 0
op
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
noise v(vref) vsrc dec 20 10 100meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let band_uv = onoise_total * 1e6
echo "noise_10_100meg_uv = $&band_uv"
noise v(vref) vsrc dec 20 10 50k 1
setplot noise4
let adc_uv = onoise_total * 1e6
echo "noise_10_50k_uv = $&adc_uv"
.endc
.end
