* sar_preamp: cascoded PMOS pair with poly resistor loads
.subckt sar_preamp INP INN OUTP OUTN VBP VDD VSS

* tail
XTAIL1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy, 5 x 0.25 uA
XTAIL2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy

* input pair
XINP CASN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.35 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; WL = 4 um^2 keeps the load on TOP near 7 fF, L = 0.35 leaves tail headroom at ss_cold
XINN CASP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.35 ad=3.335 as=3.335 pd=23.58 ps=23.58 ; matched to XINP

* cascodes
* Gates on VSS: with the inputs near 0.6 V the cascode sources sit one Vsg above
* ground, which shields the short pair from the output swing. Each cascode has its
* own well tied to its source to keep its Vsg low enough at ff_hot.
XCASN OUTN VSS CASN CASN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 0.18 keeps pair and cascode saturated in the 0.3 V left at ff_hot
XCASP OUTP VSS CASP CASP sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XCASN

* loads
* res_high_po of the bias resistor's own unit. The tail is a multiple of the weak-inversion
* beta-multiplier current n Vt ln(K) / R, so gm R and the output common mode follow the ratio
* of two matched resistors, not the process corner or the supply.
XLN1 OUTN rn1 VSS sky130_fd_pr__res_high_po w=1 l=218 ; eight units, 570 kOhm, gain near 5.4 and output CM near 0.35 V at tt
XLN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN5 rn4 rn5 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN6 rn5 rn6 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN7 rn6 rn7 VSS sky130_fd_pr__res_high_po w=1 l=218
XLN8 rn7 VSS VSS sky130_fd_pr__res_high_po w=1 l=218
XLP1 OUTP rp1 VSS sky130_fd_pr__res_high_po w=1 l=218 ; matched to XLN1 to XLN8
XLP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=1 l=218
XLP8 rp7 VSS VSS sky130_fd_pr__res_high_po w=1 l=218

CWIRE_TAIL TAIL VSS 1f ; estimated wire load
CWIRE_CASN CASN VSS 0.5f ; estimated wire load
CWIRE_CASP CASP VSS 0.5f ; estimated wire load
.ends
