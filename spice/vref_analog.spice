* zarin_vref below its test controller

.subckt vref_analog VRECT VSS VDIG EN SEL_VBG SEL_VREF TPAD VREF PORB

* enable and test selects into the rail domain
xshift_en VRECT VDIG VSS EN ENR ENRB PORB vref_lshift
xshift_vbg VRECT VDIG VSS SEL_VBG SELR_VBG SELR_VBG_B PORB_VBG vref_lshift
xshift_vref VRECT VDIG VSS SEL_VREF SELR_VREF SELR_VREF_B PORB_VREF vref_lshift

* reference chain
xbias VRECT VSS ENR ENRB IB_BG IB_OTA vref_bias
xbandgap VREF VSS IB_BG VBG vref_bandgap
xfilter VBG VFILT VSS vref_filter
xrldo VRECT VSS ENR ENRB VFILT IB_OTA VREF vref_rldo
xdecap VREF VSS vref_decap

* test pad
xmux VRECT VSS SELR_VBG SELR_VREF VBG VREF TPAD vref_testmux

.ends vref_analog
