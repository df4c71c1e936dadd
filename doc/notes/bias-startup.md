# sar_bias: beta multiplier and its start-up

## Design

The bias is a beta multiplier in weak inversion. Two unit PMOS devices (pfet_01v8 W=1 L=2, the same unit that the preamp tail copies) mirror one current into an NMOS diode (XMN1, W=4 L=2) and into eight parallel copies of it (XMN2A to XMN2H) whose common source sits on about 285 kOhm of res_high_po. With K = 8 the loop settles where the resistor drops n Vt ln(K), which is about 71 mV at tt, and the current is set by the resistor length (4 x 218 um at W=1) to 0.25 uA (since then 4 x 307.9 um at W=1.41, the kit's discrete width, for the same current). XMP2 is the diode on VBP, so VBP is exactly the gate voltage that the preamp's unit copies need. VBP is decoupled to VDD by 1 pF of MIM (XC1), which keeps the tail Vsg steady when the preamp kicks its tail node and when VDD moves.

| port | description |
|---|---|
| VBP | gate bus of the unit pfet_01v8 W=1 L=2 copies, 0.25 uA each at tt |
| VDD, VSS | supply |

## Start-up

A beta multiplier also has a state in which no current flows. The start-up pushes the loop out of that state and then turns itself off.

| device | size | role |
|---|---|---|
| XSS | pfet_01v8 W=1 L=2, gate on VBP | copy of XMP2 from VDD to the node `started` |
| XSI | pfet_01v8 W=1 L=1, gate on `started` | injects current from VDD into vbn |
| XCS | cap_mim_m3_1 10 x 10 um, about 200 fF | holds `started` at VSS while VDD ramps |

At power-up every node starts at 0 V. While VDD ramps, XC1 carries VBP up with it, so the mirror and XSS stay off, and XCS keeps `started` below 15 mV against the gate of XSI and the drain junction of XSS. XSI is therefore on as soon as VDD passes its threshold, and the loop takes off while VDD is still between 0.8 and 1.1 V. At full Vsg it can pass 12 uA at ss_cold, 23 uA at tt and 34 uA at ff_hot, which is 70 to 90 times the reference current. That current enters XMN1, the NMOS pair pulls VBP down and the mirror conducts. XSS sees the same Vsg as XMP2, so it pulls `started` to VDD and XSI turns off. The supply current of bias and preamp peaks at 3 to 11 uA during the start.

In the live state `started` has no DC load, so XSS sits in triode with no current and XSI has zero Vsg. What is left is leakage. The start-up branch is the current that XSS and XSI draw from VDD, and the leakage into the loop is the part of it that XSI puts into vbn. The bench takes each device's current as its channel, drain junction and GIDL currents added in magnitude. At tt and ss_cold the result, about 1 pA, is ngspice's gmin across the drain junction of XSI rather than a real leakage.

The start-up depends on `started` being low when the supply comes up. At DC the dead loop with `started` at VDD is also a solution, held only by leakage, so an operating point proves nothing about the start-up. In fact an op with no nodeset lands in the live state at tt, ss_cold and ff_hot even with XSI removed, while the transient of the same netlist stays dead (see Checks of the start-up). The start-up is judged by the transient of benches/startup.sp only, whose op uses a nodeset and serves as the live reference.

When the supply collapses, `started` follows it down through the channel and drain junction of XSS, but only to about 0.6 V at ss_cold (0.45 V at tt, 0.17 V at ff_hot). When VDD returns, XSI starts with about 1 V of Vsg instead of the full supply. XSI is short (L=1) so that it still passes about 30 nA there at ss_cold, and the loop restarts within 25 us (see Supply ramps and dips).

## Figures

All figures are from the schematic, with the preamp of spice/sar_preamp.spice on VBP. The three corners come from `signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot -j 2`, and ff at 125 C and 1.62 V from `signoff sim signoff/sar_adc.toml startup --corner ff_hot --at vdd=1.62`. The other crossings come from `signoff sim` of the same bench through a scratch configuration under build/dev/ that lists only sar_bias and sar_preamp, the startup bench and the corners of the second table.

| corner | unit current (uA) | bias current (uA) | startup_branch_pct | leak_pct | settle_us |
|---|---|---|---|---|---|
| tt | 0.250 | 0.501 | 0.0005 | 0.0005 | 10.15 |
| ss_cold | 0.176 | 0.351 | 0.0006 | 0.0006 | 12.45 |
| ff_hot | 0.368 | 0.738 | 0.0035 | 0.0035 | 10.03 |
| ff, 125 C, 1.62 V | 0.359 | 0.720 | 0.0035 | 0.0035 | 10.01 |
| ss, -40 C, 1.62 V | 0.201 | 0.402 | 0.0005 | 0.0005 | 11.55 |
| sf, -40 C, 1.62 V | 0.199 | 0.397 | 0.0005 | 0.0005 | 11.85 |
| sf, 125 C, 1.98 V | 0.315 | 0.633 | 0.0041 | 0.0041 | 10.07 |
| sf, -40 C, 1.98 V | 0.207 | 0.415 | 0.0007 | 0.0007 | 10.55 |
| sf, 125 C, 1.62 V | 0.308 | 0.616 | 0.0041 | 0.0041 | 10.03 |
| fs, -40 C, 1.62 V | 0.200 | 0.399 | 0.0005 | 0.0005 | 11.15 |
| fs, 125 C, 1.98 V | 0.316 | 0.634 | 0.0041 | 0.0041 | 10.07 |
| fs, -40 C, 1.98 V | 0.208 | 0.416 | 0.0007 | 0.0007 | 10.35 |
| fs, 125 C, 1.62 V | 0.309 | 0.618 | 0.0041 | 0.0041 | 10.07 |
| ss, -40 C, 1.62 V, res and cap low | 0.238 | 0.475 | 0.0004 | 0.0004 | 10.75 |
| ff, 125 C, 1.98 V, res and cap high | 0.274 | 0.550 | 0.0048 | 0.0048 | 10.07 |

The scratch corners without a res and cap entry use the typical resistors and capacitors.

The bias current is all of sar_bias from VDD, read from a 0 V probe in the bench between VDD and the bias. It is the unit current on VBP plus the reference current, since the start-up draws only leakage. The spread of the unit current is that of a weak-inversion beta multiplier, roughly PTAT over a resistor with a small positive TC (-30% at ss_cold, +47% at ff_hot). At 1.8 V and 27 C the bias takes 0.90 uW.

On five mismatch samples per corner (a scratch configuration with `samples = 5` on the row, run with `--corner tt,ss_cold,ff_hot`), settle_us stayed between 10.03 and 13.05 us, the bias current reached at most 0.52 uA at tt and 0.76 uA at ff_hot, and startup_branch_pct at most 0.0044.

## Checks of the start-up

Scratch copies of the netlist, each run through the scratch configuration at tt, ss_cold and ff_hot:

| netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| XSI with every terminal on VDD | dead | dead | dead |
| no XCS | dead | dead | dead |

"Dead" means settle_us = 150 with the supply current still below 0.06% of its live value at 150 us. Without XCS, `started` is carried up with VDD, XSI never turns on and the start-up does nothing. With XSI disabled the loop does not leave its dead state by junction leakage within 150 us, even at ff_hot, so the bench depends on the start-up at every corner.

The 0.5 pF on vbn of the first version was there to keep the old pull-up strong during the ramp. The new start-up does not need it, so it was removed.

## Supply ramps and dips

Scratch copies of benches/startup.sp, run at tt, ss_cold and ff_hot:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ms ramp, within 2% at | 885 us | 911 us | 857 us |
| VDD to 0 V for 20 us, settled after VDD is back | 1.35 us | 23.1 us | 0.03 us |
| VDD to 0.9 V for 20 us, settled after VDD is back | 0.01 us | 3.6 us | 0 us |

In the dips VDD falls in 10 us, stays down 20 us and returns in 10 us. A 1 ms ramp settles before the ramp ends, because the bias current hardly depends on VDD once the loop runs.

## Planted fault

tests/faults/bias_startup_inject_node.patch connects the drain of XSI to VBP instead of vbn. While the loop is dead `started` is low, so XSI holds VBP at VDD, the mirror stays off and the bias cannot leave its zero-current state. Applied to a copy of the project and run with `signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot -j 2` from the copy's root:

| corner | settle_us | final_error_pct |
|---|---|---|
| tt | 150 | 99.997 |
| ss_cold | 150 | 99.998 |
| ff_hot | 150 | 99.949 |

The live op still finds the working state with the fault in place, because there `started` is at VDD and XSI is off wherever its drain goes.
