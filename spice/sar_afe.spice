* sar_afe: analog top of the SAR ADC
.subckt sar_afe VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VSS

Xcore VIN TOP SAMPLE BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 VREF VDD VSS sar_core

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar_threshold

Xbias VBP VDD VSS sar_bias

Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS sar_comparator

* estimated wire loads
CWIRE_TOP TOP VSS 2f ; estimated wire load, core to preamp
CWIRE_VTH VTH VSS 5f ; estimated wire load, threshold to preamp
CWIRE_VBP VBP VSS 5f ; estimated wire load, bias to preamp tail

.ends sar_afe
