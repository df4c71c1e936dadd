* sar_adc, RTL view: the analog top joined to the RTL of sar_logic through d_cosim, for long benches
.include $ROOT/spice/sar_afe.spice
.include $ROOT/benches/sar_logic_rtl.spice

.subckt sar_adc VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD VSS

Xafe VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VSS sar_afe

Xlogic CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0 DEC
+ SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS
+ sar_logic_rtl

* estimated wire loads, logic to the analog top, as in sar_adc
CWIRE_SAMPLE SAMPLE VSS 10f ; estimated wire load
CWIRE_CMPCLK CMPCLK VSS 10f ; estimated wire load
CWIRE_DEC DEC VSS 10f ; estimated wire load
CWIRE_BP8 BP_N8 VSS 10f ; estimated wire load
CWIRE_BP7 BP_N7 VSS 10f ; estimated wire load
CWIRE_BP6 BP_N6 VSS 10f ; estimated wire load
CWIRE_BP5 BP_N5 VSS 10f ; estimated wire load
CWIRE_BP4 BP_N4 VSS 10f ; estimated wire load
CWIRE_BP3 BP_N3 VSS 10f ; estimated wire load
CWIRE_BP2 BP_N2 VSS 10f ; estimated wire load
CWIRE_BP1 BP_N1 VSS 10f ; estimated wire load
CWIRE_BP0 BP_N0 VSS 10f ; estimated wire load

.ends sar_adc
