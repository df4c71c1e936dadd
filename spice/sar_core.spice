* sar_core: sampler and capacitor DAC, the drawn core
.include sar_sampler.spice
.include sar_cdac.spice

.subckt sar_core VIN TOP SAMPLE BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 VREF VDD VSS
Xsampler VIN TOP SAMPLE VDD VSS sar_sampler
Xdac TOP BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 VREF VSS sar_cdac
.ends sar_core
