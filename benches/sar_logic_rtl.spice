* sar_logic, RTL view: the RTL through d_cosim, with the pins of the synthesised netlist
.subckt sar_logic_rtl CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 DEC
+ SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* pins into the logic, thresholds at mid-supply
Ain [CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 DEC]
+ [dclk drst_n dstart dtest dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ddec] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ngspice lowercases this path, so the runners point it at a link with a lowercase name in the
* run folder (signoff for a deck, sarbench.spice for a command bench).
Alogic [dclk drst_n dstart dtest dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0 ddec]
+ [dsample dcmpclk dbp8 dbp7 dbp6 dbp5 dbp4 dbp3 dbp2 dbp1 dbp0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone]
+ logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic_cosim.vvp"]

* outputs, each behind the 2 kOhm output resistance of a dfrtp_1
Aout [dsample dcmpclk dbp8 dbp7 dbp6 dbp5 dbp4 dbp3 dbp2 dbp1 dbp0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddone]
+ [osample ocmpclk obp8 obp7 obp6 obp5 obp4 obp3 obp2 obp1 obp0 od7 od6 od5 od4 od3 od2 od1 od0 odone]
+ to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
RSAMPLE osample SAMPLE 2k
RCMPCLK ocmpclk CMPCLK 2k
RBP8 obp8 BP_N8 2k
RBP7 obp7 BP_N7 2k
RBP6 obp6 BP_N6 2k
RBP5 obp5 BP_N5 2k
RBP4 obp4 BP_N4 2k
RBP3 obp3 BP_N3 2k
RBP2 obp2 BP_N2 2k
RBP1 obp1 BP_N1 2k
RBP0 obp0 BP_N0 2k
RD7 od7 D7 2k
RD6 od6 D6 2k
RD5 od5 D5 2k
RD4 od4 D4 2k
RD3 od3 D3 2k
RD2 od2 D2 2k
RD1 od1 D1 2k
RD0 od0 D0 2k
RDONE odone DONE 2k

.ends sar_logic_rtl
