* sar_comparator: preamp with offset storage and latch, drawn as one cell
.include sar_preamp.spice
.include sar_latch.spice

.subckt sar_comparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS
Xpreamp TOP VTH SAMPLE OUTP OUTN VBP VDD VSS sar_preamp
Xlatch OUTP OUTN CMPCLK SAMPLE DEC VDD VSS sar_latch

CWIRE_OUTP OUTP VSS 2f ; estimated wire load, storage capacitor to latch input
CWIRE_OUTN OUTN VSS 2f ; estimated wire load, storage capacitor to latch input
.ends sar_comparator
