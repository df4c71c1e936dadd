# sar_bias: beta multiplier and its start-up

## Design

The bias is a beta multiplier in weak inversion. Two unit PMOS devices (pfet_01v8 W=1 L=2, the same unit that the preamp tail copies) mirror one current into an NMOS diode (XMN1, W=4 L=2) and into eight parallel copies of it (XMN2A to XMN2H) whose common source sits on about 285 kOhm of res_high_po. With K = 8 the loop settles where the resistor drops n Vt ln(K), which is about 71 mV at tt, and the current is set by the resistor length (4 x 218 um at W=1) to 0.25 uA. XMP2 is the diode on VBP, so VBP is exactly the gate voltage that the preamp's unit copies need.

VBP is decoupled to VDD by 1 pF of MIM (XC1), which keeps the tail Vsg steady when the preamp kicks its tail node and when VDD moves. vbn has 0.5 pF to VSS (XC2).

The start-up has three parts:

| device | role |
|---|---|
| XSU1 to XSU3 | three pfet_01v8 W=0.42 L=20 in series from VDD to `sense`, gates on vbn |
| XSD | copy of XMN1 from `sense` to VSS, gate on vbn |
| XSI | nfet_01v8 W=1 L=2 from VBP to VSS, gate on `sense` |

While the loop carries no current, vbn is near 0 V, so the pull-up stack is fully on and XSD is off. `sense` rises, XSI pulls VBP down, and the PMOS mirror pushes current into XMN1. Once vbn reaches its working level the stack drops to a few tens of nA, XSD (which can sink the whole reference current) holds `sense` within 15 mV of VSS, and XSI is off. The start-up works at DC as well as on a ramp. An op of the bias and preamp with no nodeset lands in the live state at all three corners.

The pull-up stack keeps drawing its small current after start-up. It flows from VDD to VSS through XSD and does not enter the loop. It is counted in the bias current below. The leakage of XSI into VBP is what disturbs the reference, and that is the start-up leakage in the table.

## Figures

From the schematic, `signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot -j 2`, with the preamp of spice/sar_preamp.spice on VBP.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit current, XMP2 (uA) | 0.250 | 0.176 | 0.368 |
| spread against tt | | -29.7% | +47.3% |
| bias current from VDD, incl. start-up (uA) | 0.531 | 0.354 | 0.847 |
| pull-up stack current (nA) | 30.8 | 2.6 | 108.5 |
| XSI leakage, share of the reference (%) | 1.6e-5 | 2.0e-8 | 4.4e-3 |
| bias plus preamp, live (uA) | 1.778 | 1.223 | 2.693 |
| settle_us | 11.05 | 12.23 | 10.55 |

The stack current was read from a scratch op deck of the same two cells (`@m.xbias.xsu1.msky130_fd_pr__pfet_01v8[id]`), and the other rows are printed by the startup bench. The spread of the unit current is that of a weak-inversion beta multiplier, roughly PTAT over a resistor with a small positive TC. At 1.8 V and 27 C the bias takes 0.96 uW.

On five mismatch samples per corner (a scratch configuration with a sampled copy of the row) settle_us stayed between 10.45 and 13.0 us. At the crossings ss at 1.98 V and -40 C, ff at 1.62 V and 125 C, sf at 1.62 V and -40 C and fs at 1.62 V and 125 C (scratch corners with the same bench), settle_us was 10.0 to 11.9 us.

## Start-up margin at ss_cold

The first working version had XC1 but not XC2. At ss_cold the ramp coupled vbn up to 0.46 V through the junctions and overlaps of XMP1 before any current flowed. That left the pull-up stack with only 1.16 V of Vsg, close to the threshold of a cold slow pfet_01v8, so `sense` stayed near 0.1 V until the ramp had ended and vbn had bled down. The loop started only at 11.5 us and settled at 14.2 us. Adding XC2 holds vbn below 0.15 V during the ramp, and the loop now starts at 9.3 us and settles at 12.2 us. This was seen with a scratch copy of benches/startup.sp that writes `v(vbp)`, `v(xbias.vbn)` and `v(xbias.sense)` to a file, run with `--corner ss_cold`.

## Decoupling and the start-up test

In a uic transient VBP starts at 0 V. Without XC1 it lags VDD during the ramp, the PMOS mirror conducts and the loop partly starts by itself, which hides a weak start-up. We checked this with scratch copies of the netlist in which XSI has all its terminals on VSS:

| netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| no injection, no XC1 | 34.7 us | dead | 10.2 us |
| no injection, with XC1 and XC2 | dead | dead | 23.9 us |

"Dead" means settle_us = 150 with the current still below 0.1% of its live value. With XC1 VBP follows VDD up the ramp, so at tt and ss_cold the bias depends on its start-up circuit. At ff_hot the loop starts within 25 us even without injection, most likely on the junction leakage at 125 C. The runs used benches/startup.sp through scratch configurations that list sar_bias and sar_preamp with the variant netlist.

## Planted fault

tests/faults/bias_startup_inject_node.patch connects the drain of XSI to vbn instead of VBP. While the loop is dead `sense` is high, so XSI now clamps vbn to VSS, and the injection holds the bias in its zero-current state instead of starting it. This also defeats the leakage start seen above at ff_hot. Applied to a copy of the project and run with `signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot -j 2` from the copy's root:

| corner | settle_us | final_error_pct |
|---|---|---|
| tt | 150 | 99.998 |
| ss_cold | 150 | 99.998 |
| ff_hot | 150 | 99.956 |

The live op still finds the working state with the fault in place, because in the live state `sense` is low and XSI is off wherever its drain goes. At ff_hot the faulted transient ends with vbn at 0 V and `sense` at VDD, the state that XSI holds as long as the loop is dead.
