* zarin_vref top level

.subckt zarin_vref VRECT VSS VDIG EN SCK SDI TPAD VREF

* test-mode controller on vdig, cleared by EN and the power-on reset
xctl SCK SDI EN PORB SEL_VBG SEL_VREF VDIG VSS vref_testctl

xanalog VRECT VSS VDIG EN SEL_VBG SEL_VREF TPAD VREF PORB vref_analog

.ends zarin_vref
