* sar_sampler: top-plate CMOS transmission gate with half-width dummies
.subckt sar_sampler VIN TOP SAMPLE VDD VSS

* phase generator
* S follows SAMPLE through an inverter pair, SB through an always-on pass gate and one inverter,
* so the two gate phases cross mid-rail within a few ps of each other and the dummies take the
* channel charge at the instant the main gate opens.
XI1N X1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one inverter
XI1P X1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a symmetric edge
XT1N SAMPLE VDD X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass gate matches the delay of XI1
XT1P SAMPLE VSS X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate matches the delay of XI1
XI2N S X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives about 16 fF of gates
XI2P S X1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the NMOS
XI3N SB X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as XI2, equal load on SB
XI3P SB X2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; same as XI2

* main gate
XMN VIN S TOP VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=1 keeps hold leakage low, 10 kOhm on at 0 V
XMP VIN SB TOP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt closes the dead zone, 25 kOhm worst at ss_cold

* dummies, half width, source and drain on TOP
XDN TOP SB TOP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of XMN
XDP TOP S TOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of XMP

.ends sar_sampler
