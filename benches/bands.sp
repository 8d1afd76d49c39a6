zarin_vref rail rejection with the outer loop and the FVF loop taken out in turn
.include $ROOT/spice/vref_analog.spice
.include $ROOT/spice/vref_rldo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/started.spice
.include $ROOT/benches/enabled.spice

vsrc src 0 dc {vdd} ac 1
ineighbour vrect 0 20m
badc vref 0 i = {iload} * max(min(v(vref) / 1.4, 1), 0)

* open at first; 1 F holds VSET to VSS (no outer loop), then also G to the
* rail (no FVF loop, the pass gate follows the rail exactly)
cvset xh.xdut.xrldo.vset 0 1f
cgate xh.xdut.xrldo.g vrect 1f

.control
optran 1 1 1 100n 150u 0
ac dec 10 1k 100meg
let whole = vdb(vrect) - vdb(vref)
alter cvset 1
ac dec 10 1k 100meg
let no_outer = vdb(vrect) - vdb(vref)
alter cgate 1
ac dec 10 1k 100meg
let no_fvf = vdb(vrect) - vdb(vref)
foreach tag 1k 10k 30k 100k 300k 1meg 3meg 30meg 100meg
  meas ac chain_$tag find ac1.whole at=$tag
  meas ac held_vset_$tag find ac2.no_outer at=$tag
  meas ac held_gate_$tag find ac3.no_fvf at=$tag
end
meas ac chain_13m56 find ac1.whole at=13.56meg
meas ac held_vset_13m56 find ac2.no_outer at=13.56meg
meas ac held_gate_13m56 find ac3.no_fvf at=13.56meg
.endc
.end
