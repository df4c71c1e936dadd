* sar_latch: double-tail latch with a NAND set-reset latch
.subckt sar_latch INP INN CMPCLK SAMPLE DEC VDD VSS

* clocks
XCKP CLKB CMPCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the second tail
XCKN CLKB CMPCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width
XENP EN SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; enable while the input is held
XENN EN SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width

* input stage
* The inputs float on the storage capacitors, so any change of the input pair's channel charge
* moves them. The pair is therefore biased from the hold on, before the preamp opens its reset
* switches, and CMPCLK only releases the precharge of its drains. The drains integrate at
* nearly the same rate, and a separate stage regenerates.
XTAIL1A TAIL1 EN tail1m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two long devices in series, about 3 uA at tt, only while the input is held
XTAIL1B tail1m EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L = 20 in one device hits a model bin that fails at ss
XINP DN INP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 um^2 for matching and low drift
XINN DP INN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matched to XINP
XPRDN DN CMPCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge while CMPCLK is low
XPRDP DP CMPCLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XPRDN

* regeneration stage
* DN falls faster when INP is above INN, so XRSA lets go of SETA first and SETA wins.
XTAIL2 TAIL2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second tail, on while CMPCLK is high
XRSA SETA DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds SETA low until DN falls
XRSB SETB DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matched to XRSA
XLPA SETA SETB TAIL2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; cross-coupled pull-up
XLPB SETB SETA TAIL2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matched to XLPA
XLNA SETA SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled pull-down
XLNB SETB SETA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matched to XLNA

* isolation inverters
* Both inverters sit in the same state whenever the latch regenerates, so the
* state of the set-reset latch puts no capacitive imbalance on SETA and SETB.
XISSP SETN SETA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, light load on SETA
XISSN SETN SETA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device
XISRP RESETN SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XISSP
XISRN RESETN SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XISSN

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
.ends
