Test-mode decision at TCODE = 128, driven one input and trim code at a time by sarbench.offset
.include $ROOT/spice/sar_afe.spice
.include $ROOT/build/benches/guard_decision.spice

* The logic's test-mode outputs come from sources behind the 2 kOhm of a dfrtp_1: the input is
* held at 0.5 us with the DAC at code 128, and CMPCLK rises at 1 us for the first decision. An
* RTL view through d_cosim can't serve here, because its Verilog time does not restart on reset.
.param vin_dc=0.6
.param trim=32
.param edge=0.3n
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 {vin_dc}
RVIN VINS VIN 10k

VSAMPLE SAMPLES 0 pwl(0 {vdd} 0.5u {vdd} {0.5u + edge} 0)
RSAMPLE SAMPLES SAMPLE 2k
VCMPCLK CMPCLKS 0 pwl(0 0 1u 0 {1u + edge} {vdd})
RCMPCLK CMPCLKS CMPCLK 2k
VHIGH HIGH 0 {vdd}
RBP8 HIGH BP_N8 2k
RBP7 0 BP_N7 2k
RBP6 0 BP_N6 2k
RBP5 0 BP_N5 2k
RBP4 0 BP_N4 2k
RBP3 0 BP_N3 2k
RBP2 0 BP_N2 2k
RBP1 0 BP_N1 2k
RBP0 0 BP_N0 2k

* trim code through 1 kOhm
VTR5 TRS5 0 {vdd*bit(trim,5)}
VTR4 TRS4 0 {vdd*bit(trim,4)}
VTR3 TRS3 0 {vdd*bit(trim,3)}
VTR2 TRS2 0 {vdd*bit(trim,2)}
VTR1 TRS1 0 {vdd*bit(trim,1)}
VTR0 TRS0 0 {vdd*bit(trim,0)}
RTR5 TRS5 TRIM5 1k
RTR4 TRS4 TRIM4 1k
RTR3 TRS3 TRIM3 1k
RTR2 TRS2 TRIM2 1k
RTR1 TRS1 TRIM1 1k
RTR0 TRS0 TRIM0 1k

XAFE VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD 0 sar_afe

* DEC drives a flip-flop and the pin
CDEC DEC 0 15f

* Device bypass and the KLU solver cut the CPU time of a decision by about 40%. On the 20 mismatch
* samples at ss_cold the trips after trim came within 0.12 mV of those at reltol 1e-5, where the
* sparse solver alone at 1e-4 was up to 0.88 mV away (design note "Trip points at reltol 1e-4").
.option reltol=1e-4 bypass=1 klu

* edge times of SAMPLE and CMPCLK, for a session that moves the supply
.csparam sample_end={0.5u + edge}
.csparam clock_end={1u + edge}
.control
set num_threads=1
.endc
.end
