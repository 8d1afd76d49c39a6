* vref_rldo: drawn core and schematic leaf

.subckt vref_rldo VRECT VSS ENR ENRB VFILT IB_OTA VREF
xcore VRECT VSS VREF VFB VFILT NOD VSET G BN VCAS ENR SA SAF F vref_rldo_core
xaux VRECT VSS ENR ENRB VFILT IB_OTA VREF VFB NOD VSET G BN VCAS SA SAF vref_rldo_aux
.ends vref_rldo
