* sar_preamp: cascoded PMOS pair with output offset storage
.subckt sar_preamp TOP VTH SAMPLE OUTP OUTN VBP VDD VSS

* phase generator
* The delay cells make S1 to S3 from S0, so the order of the edges is fixed by construction at
* every corner. When SAMPLE falls the latch's input pair is biased at once (inside sar_latch),
* the reset opens with S1, INP leaves VTH with S2 and joins TOP with S3. When SAMPLE rises the
* same edges undo it in the reverse order, a delay cell apart each time.
XB1N sb0 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XB1P sb0 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XB2N S0 sb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XB2P S0 sb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS

* delay cell S0 to S1
XD1AN d1 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 2 starves the edge into XCD1
XD1AP d1 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L = 2, twice the NMOS width
XCD1 d1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF, several ns of delay per cell
XD1BN S1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restores the edge
XD1BP S1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the edge

* delay cell S1 to S2
XD2AN d2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XD1AN
XD2AP d2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XD1AP
XCD2 d2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; as XCD1
XD2BN S2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restores the edge
XD2BP S2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the edge

* delay cell S2 to S3
XD3AN d3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XD1AN
XD3AP d3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XD1AP
XCD3 d3 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; as XCD1
XD3BN S3 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restores the edge
XD3BP S3 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the edge

* reset closed while S1 and S3 are both high
XRA1N rst_onb S1 rsta VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-down
XRA2N rsta S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-down
XRA1P rst_onb S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up
XRA2P rst_onb S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up
XRBN rst_on rst_onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XRBP rst_on rst_onb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS

* join closed while S1 and S3 are both low
XJA1P joina S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR pull-up
XJA2P join_on S3 joina VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR pull-up
XJA1N join_on S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down
XJA2N join_on S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down
XJBN join_onb join_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XJBP join_onb join_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS

* input switches
* The VTH switch sits between VTH and TOP through the whole hold, so it is long for low leakage.
* Its dummy on the VTH side takes back the share of its channel charge that would otherwise kick
* VTH after the offset is stored, which the ladder would still be settling at the decision.
XSV INP S2 VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 1 keeps the hold leakage at ff_hot near 0.1 nA
XSVB s2b S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dummy phase, minimum inverter
XSVBP s2b S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XSVD VTH s2b VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the gate area of XSV
XSJN TOP join_on INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width for little channel charge, L = 0.5 for leakage
XSJP TOP join_onb INP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes the upper half of the range

* tail
XTAIL1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy, 5 x 0.25 uA
XTAIL2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy
XTAIL5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias unit copy

* input pair
XINP casn INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; WL = 4 um^2 keeps the load on TOP near 7 fF, well on VDD
XINN casp VTH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XINP

* cascodes
* Gates on the output common mode: each cascode source then sits one weak-inversion Vsg above
* the outputs, and the pair keeps about 0.17 V across it at every corner.
XCASN dn cm casn casn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for gm, so the pair's own output resistance hardly matters
XCASP dp cm casp casp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XCASN

* loads
* The NMOS loads take their gates from the middle of the resistor string between the outputs,
* so they set the output common mode like diodes while the string alone sets the differential
* gain. The string is res_high_po like the bias resistor, so gm R follows the ratio of two
* resistors of one kind, within about 3% over the corners because their widths differ.
XLDN dn cm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt keeps the output common mode low, L = 2 its output resistance high
XLDP dp cm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XLDN
XRN1 dn rn1 VSS sky130_fd_pr__res_high_po w=0.35 l=217 ; 8 units a side, 1.7 MOhm; the narrowest width keeps the string's substrate capacitance low
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN5 rn4 rn5 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN6 rn5 rn6 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN7 rn6 rn7 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRN8 rn7 cm VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP1 dp rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=217 ; matched to the XRN string
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=0.35 l=217
XRP8 rp7 cm VSS sky130_fd_pr__res_high_po w=0.35 l=217

* common-mode damping
* The loads and cascodes take their gates from cm, which closes a common-mode loop with poles
* at cm and at the outputs. A series RC to VSS makes cm resistive above its zero, so the loop
* crosses over near 2 MHz with 75 degrees or more. The differential signal never sees it,
* because cm is an AC ground for the outputs.
XRDAMP cm cmd VSS sky130_fd_pr__res_high_po w=0.35 l=51 ; about 50 kOhm, sets the loop gain at crossover
XCDAMP cmd VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, the kit's largest single MIM, zero near 1.7 MHz, top plate on cmd

* storage capacitors, top plate on the floating latch side
XCSP OUTP dp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 300 fF, ten times the latch input
XCSN OUTN dn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; matched to XCSP

* reset level at 0.4 VDD
* Five equal diode-connected PMOS, each in its own well, divide the supply exactly at every
* corner. A saturated preamp pulls one output to ground, by its common mode of 0.36 to 0.48 V,
* and pushes the other up to near the pair's source, by 0.54 to 0.85 V, so the floating latch
* inputs need more room above their reset level than below it. Only the common mode reaches the
* latch, so a high source impedance does no harm.
XMID1 mid1 mid1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long for a few nA
XMID2 mid2 mid2 mid1 mid1 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMID1, well on its source
XMID3 mid mid mid2 mid2 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMID1, well on its source
XMID4 mid4 mid4 mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMID1, well on its source
XMID5 VSS VSS mid4 mid4 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XMID1, well on its source
XCMID mid VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 140 fF, holds the level while the switches close

* reset switches
XRSPN OUTP rst_on mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 0.5 for leakage while the latch input floats
XRSPP OUTP rst_onb mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; helps the NMOS at high supply
XRSNN OUTN rst_on mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XRSPN
XRSNP OUTN rst_onb mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XRSPP
.ends
