* sar_bias: beta-multiplier reference for the bias bus, with start-up
.subckt sar_bias VBP VDD VSS

* PMOS mirror
XMP1 vbn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit device of the bias bus, feeds the NMOS diode
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit device as the VBP diode, 0.25 uA at tt

* NMOS pair, K = 8
XMN1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L = 2 keeps 0.25 uA in weak inversion, I near n Vt ln(K) / R
XMN2A VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight copies of XMN1 set K
XMN2B VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2C VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2D VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2E VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2F VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2G VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1
XMN2H VBP vbn src VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of XMN1

* degeneration, about 285 kOhm
XR1 src r1 VSS sky130_fd_pr__res_high_po w=1.41 l=307.9 ; 1.41 um is a width the kit draws, length trimmed for 0.25 uA at tt
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=307.9 ; segment
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=307.9 ; segment
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=307.9 ; segment

* start-up
* While the loop is dead XSS is off and XCS holds started near VSS, so XSI pushes
* current into vbn. Once the loop carries current XSS pulls started to VDD and XSI is
* off. Nothing draws DC current from started, so the live state costs only leakage.
XSS started VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit copy of XMP2, charges XCS in a few us once the loop runs
XSI vbn started VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short and wide enough to inject even from the 0.6 V that a supply collapse leaves on started
XCS started VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF holds started below 0.1 V during the supply ramp against the gate of XSI and the drain of XSS

* decoupling
XC1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF to VDD holds the tail Vsg through kickback and supply noise

.ends sar_bias
