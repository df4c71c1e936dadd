* sar_comparator: preamp with offset storage and latch, drawn as one cell
.include sar_preamp.spice
.include sar_latch.spice

.subckt sar_comparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS
Xpreamp TOP VTH SAMPLE OUTP OUTN VBP VDD VSS sar_preamp
Xlatch OUTP OUTN CMPCLK SAMPLE DEC VDD VSS sar_latch
.ends sar_comparator
