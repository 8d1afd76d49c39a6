* bench surroundings of the analog level, selects driven by the bench

* rail from the rectifier through the shared 1 ohm and 1 nH, logic inputs
* through sky130_fd_sc_hd buffers on their own VDIG copy, tester pad load
.subckt zarin_harness SRC VRECT VDIG VDIG_DRV EN_IN SEL_VBG_IN SEL_VREF_IN TPAD VREF
rrail SRC rail_mid 1
lrail rail_mid VRECT 1n
xbuf_en EN_IN 0 0 VDIG_DRV VDIG_DRV EN sky130_fd_sc_hd__buf_2
xbuf_vbg SEL_VBG_IN 0 0 VDIG_DRV VDIG_DRV SEL_VBG sky130_fd_sc_hd__buf_2
xbuf_vref SEL_VREF_IN 0 0 VDIG_DRV VDIG_DRV SEL_VREF sky130_fd_sc_hd__buf_2
xdut VRECT 0 VDIG EN SEL_VBG SEL_VREF TPAD VREF PORB vref_analog
rpad TPAD 0 1g
cpad TPAD 0 50p
.ends zarin_harness
