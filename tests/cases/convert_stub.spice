* Stand-in for sar_adc in two frames of convert_tt.sp, made of sources with known answers.
* VTH sits 0.2 LSB below VREF/2. Frame 0 reads code 2 with a residue of +0.5 LSB at its last
* decision, frame 1 code 37 with -0.4 LSB. TOP ramps through each last decision at 0.01 LSB per
* ns and sits 3.2 LSB above VTH at the decision before it, so a read at another instant gives
* another figure. The first DAC step moves TOP by 0.294 V, which is a = 0.98.

.subckt stub_afe VSS
VTOP TOP VSS pwl(0 0.3 4.5u 0.3 4.51u 0.594 9.5u 0.594 9.51u 0.6140625 10.9u 0.6140625
+ 10.9001u 0.59671875 11.1u 0.60609375 11.2u 0.6 12u 0.6
+ 12.01u 0.3 16.5u 0.3 16.51u 0.594 21.5u 0.594 21.51u 0.6140625 22.9u 0.6140625
+ 22.9001u 0.5925 23.1u 0.601875 23.2u 0.6 24u 0.6)
VVTH VTH VSS 0.5990625
.ends stub_afe

.subckt sar_adc VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD VSS

Xafe VSS stub_afe

* eight decisions a frame, CMPCLK rising at 4 to 11 us
VCMPCLK CMPCLK VSS pwl(0 0 4u 0 4.002u 1.8 4.5u 1.8 4.502u 0 5u 0 5.002u 1.8 5.5u 1.8 5.502u 0
+ 6u 0 6.002u 1.8 6.5u 1.8 6.502u 0 7u 0 7.002u 1.8 7.5u 1.8 7.502u 0
+ 8u 0 8.002u 1.8 8.5u 1.8 8.502u 0 9u 0 9.002u 1.8 9.5u 1.8 9.502u 0
+ 10u 0 10.002u 1.8 10.5u 1.8 10.502u 0 11u 0 11.002u 1.8 11.5u 1.8 11.502u 0 12u 0) r=0

* busy from 3.5 us, result at 11.5 us: code 2, then code 37
VDONE DONE VSS pwl(0 1.8 3.5u 1.8 3.502u 0 11.5u 0 11.502u 1.8 15.5u 1.8 15.502u 0 23.5u 0 23.502u 1.8)
VD7 D7 VSS 0
VD6 D6 VSS 0
VD5 D5 VSS pwl(0 0 23.5u 0 23.502u 1.8)
VD4 D4 VSS 0
VD3 D3 VSS 0
VD2 D2 VSS pwl(0 0 23.5u 0 23.502u 1.8)
VD1 D1 VSS pwl(0 0 11.5u 0 11.502u 1.8 23.5u 1.8 23.502u 0)
VD0 D0 VSS pwl(0 0 23.5u 0 23.502u 1.8)
RDEC DEC VSS 1meg

.ends sar_adc
