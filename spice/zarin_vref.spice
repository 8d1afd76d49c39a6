* zarin_vref top level

.subckt zarin_vref VRECT VSS VDIG EN SEL_VBG SEL_VREF TPAD VREF

* enable and test selects into the rail domain
xshift_en VRECT VDIG VSS EN ENR ENRB vref_lshift
xshift_vbg VRECT VDIG VSS SEL_VBG SELR_VBG SELR_VBG_B vref_lshift
xshift_vref VRECT VDIG VSS SEL_VREF SELR_VREF SELR_VREF_B vref_lshift

* reference chain
xbias VRECT VSS ENR ENRB IB_BG IB_OTA vref_bias
xbandgap VREF VSS IB_BG VBG vref_bandgap
xfilter VBG VFILT VSS vref_filter
xrldo VRECT VSS ENR ENRB VFILT IB_OTA VREF vref_rldo
xdecap VREF VSS vref_decap

* test pad
xmux VRECT VSS SELR_VBG SELR_VREF VBG VREF TPAD vref_testmux

.ends zarin_vref
