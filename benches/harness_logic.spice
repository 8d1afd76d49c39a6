* bench surroundings of zarin_vref with its test controller

* as the analog harness, with EN, SCK and SDI through sky130_fd_sc_hd buffers
.subckt zarin_harness_logic SRC VRECT VDIG VDIG_DRV EN_IN SCK_IN SDI_IN TPAD VREF
rrail SRC rail_mid 1
lrail rail_mid VRECT 1n
xbuf_en EN_IN 0 0 VDIG_DRV VDIG_DRV EN sky130_fd_sc_hd__buf_2
xbuf_sck SCK_IN 0 0 VDIG_DRV VDIG_DRV SCK sky130_fd_sc_hd__buf_2
xbuf_sdi SDI_IN 0 0 VDIG_DRV VDIG_DRV SDI sky130_fd_sc_hd__buf_2
xdut VRECT 0 VDIG EN SCK SDI TPAD VREF zarin_vref
rpad TPAD 0 1g
cpad TPAD 0 50p
.ends zarin_harness_logic
