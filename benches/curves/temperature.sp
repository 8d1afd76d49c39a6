zarin_vref reference against temperature
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 {vdd}
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

.control
optran 1 0 1 100n 60u 0
save v(vref)
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $celsius
  tran 100n 10u
  let vnow = v(vref)[length(v(vref)) - 1]
  echo "$celsius $&vnow" >> temperature.txt
end
echo "vref_85c_v = $&vnow"
.endc
.end
