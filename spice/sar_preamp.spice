* sar_preamp: cascoded PMOS pair with triode NMOS loads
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
XCASN OUTN VSS CASN CASN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 0.18 splits the 0.38 V left at ff_hot between pair and cascode
XCASP OUTP VSS CASP CASP sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XCASN

* loads
* Four long devices in series with their gates on VDD act as a resistor of about
* 0.55 MOhm a side. Their resistance rises with temperature roughly as the pair's
* gm falls, which keeps the gain between 5.5 and 7.5 from ss_cold to ff_hot.
XLOADN1 OUTN VDD LOADN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 12 sets R for a gain near 6 and an output CM near 0.35 V
XLOADN2 LOADN1 VDD LOADN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADN3 LOADN2 VDD LOADN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADN4 LOADN3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADP1 OUTP VDD LOADP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADP2 LOADP1 VDD LOADP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADP3 LOADP2 VDD LOADP3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment
XLOADP4 LOADP3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load segment

CWIRE_TAIL TAIL VSS 1f ; estimated wire load
CWIRE_CASN CASN VSS 0.5f ; estimated wire load
CWIRE_CASP CASP VSS 0.5f ; estimated wire load
.ends
