* sar_latch: PMOS-input StrongARM latch with a NAND set-reset latch
.subckt sar_latch INP INN CMPCLK DEC VDD VSS

* clock inverter
XCKP CLKB CMPCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L = 0.35 limits leakage at ff_hot, CLKB still switches in about 1 ns
XCKN CLKB CMPCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, L as XCKP

* tail
XTAIL TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.35 for leakage, still decides in under 5 ns at ss_cold

* input pair
* PMOS inputs suit the 0.3 to 0.45 V common mode of the preamp. The INP side charges
* MIDN and DECN, so the side that loses the race is DECN when INP is above INN.
XINP MIDN INP TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L = 0.5 for matching, W kept small for kickback and power
XINN MIDP INN TAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XINP

* regeneration
XREGPN DECN DECP MIDN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for low switched capacitance
XREGPP DECP DECN MIDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XREGPN
XREGNN DECN DECP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size for low switched capacitance
XREGNP DECP DECN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XREGNN

* reset while CMPCLK is low
XRSTN DECN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device
XRSTP DECP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XRSTN
XRSTMN MIDN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device
XRSTMP MIDP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XRSTMN

* isolation inverters
* Both inverters sit in the same state whenever the latch regenerates, so the
* state of the set-reset latch puts no capacitive imbalance on DECN and DECP.
XISNP SETN DECP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, light load on DECP
XISNN SETN DECP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device
XISRP RESETN DECN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XISNP
XISRN RESETN DECN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XISNN

* set-reset latch, HOLD = NAND(SETN, HOLDB), HOLDB = NAND(RESETN, HOLD)
XNDA1 HOLD SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, L = 0.35 for leakage at ff_hot
XNDA2 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XNDA1
XNDA3 HOLD SETN NDA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-down, twice the PMOS width
XNDA4 NDA HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-down
XNDB1 HOLDB RESETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XNDA1
XNDB2 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XNDA2
XNDB3 HOLDB RESETN NDB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matched to XNDA3
XNDB4 NDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matched to XNDA4

* output buffer
* DEC is taken from HOLDB through an inverter, so the pin and flip-flop load stays
* off the latch nodes.
XOUTP DEC HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L = 0.35 for leakage, drives the 5 fF pin load in about 1 ns
XOUTN DEC HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, L as XOUTP

CWIRE_CLKB CLKB VSS 1f ; estimated wire load, five gates
CWIRE_MIDN MIDN VSS 0.3f ; estimated wire load
CWIRE_MIDP MIDP VSS 0.3f ; estimated wire load
CWIRE_DECN DECN VSS 0.5f ; estimated wire load
CWIRE_DECP DECP VSS 0.5f ; estimated wire load
.ends
