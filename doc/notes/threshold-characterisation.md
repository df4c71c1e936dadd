# sar_threshold: characterisation

## Design

The ladder runs from VREF to VSS through 2.2 MOhm of res_high_po, every resistor 2 um wide. From the bottom it has a coarse string of eight 810 um segments, 63 fine units of 7.8 um between taps t0 and t63, one more fine unit, and a top coarse string equal to the bottom one. Tap t32 therefore has 32 fine units and eight coarse segments on each side, and sits at VREF/2 by construction at every corner and temperature. The step is VREF R_unit / R_total, about 0.8 mV. The resistors have since moved to the kit's discrete width of 1.41 um at the same resistance, and the design note "Resistors moved to the kit's discrete width" has this bench's figures for them.

A six-level tree picks one tap. Level 1 selects between t(2k) and t(2k+1) with TRIM0, and level 6 drives VTH with TRIM5, so TRIM = 32 selects t32 and a higher code gives a higher VTH. Each branch is a transmission gate of nfet_01v8 and pfet_01v8, both W=0.42 L=0.5. The NMOS carries the tap voltage (about 25 kOhm at ss_cold). The PMOS conducts little at 0.6 V, and it is there because its junctions cancel the leakage of the NMOS junctions at ff_hot (see the leakage note). Two inverters per bit, supplied from VDD, make the complement and a rebuffered true select, so each TRIM pin sees two small gates. VTH has 3 pF of MIM to VSS.

The netlist is typed out by scripts/gen_threshold.py (`python3 scripts/gen_threshold.py` rewrites spice/sar_threshold.spice).

Note that the head of a res_high_po has no temperature coefficient in the kit's model. With one width everywhere the head share is 11% of a fine unit and under 0.2% of a coarse segment, and that difference is what moves the step with temperature (about 0.6% at 125 C, below).

## Bench

benches/threshold.sp drives the six TRIM pins through 1 kOhm with 5 ns edges from VDD-level sources and feeds VREF through 1 kOhm. VTH is loaded by a pfet_01v8_lvt of W=11.5 L=0.35 with its source fed by 0.625 uA, as the preamp input device, plus 5 fF of wire. The bench prints:

| figure | meaning |
|---|---|
| vth_0, vth_32, vth_63 | VTH (V) at TRIM = 0, 32 and 63, from ops |
| step_mv | (vth_63 - vth_0) / 63 |
| ladder_ua | current from VREF at TRIM = 0 |
| mid_error_uv | VTH at TRIM = 32 minus V(VREF)/2 |
| leak_shift_uv | VTH minus the selected tap t32, the drop that leakage makes across the tree |
| settle_us | worst settling to 0.47 mV (0.1 LSB) after the steps 0 to 63, 63 to 31 and 31 to 32 |
| kick_uv | largest VTH deviation while the load's drain swings 300 mV each microsecond |

The step 31 to 32 toggles every bit and shows the switching glitch, and the step 0 to 63 is the largest move.

The default gmin of 1 pS from every node pulls about 80 uV out of the middle of a 2.2 MOhm ladder (mid_error_uv read -82 at tt with the default). The bench sets gmin to 1e-15 so that mid_error_uv shows the circuit. Converter benches that keep the default gmin will see VTH about 80 uV (0.02 LSB) below VREF/2 at TRIM = 32 for this reason.

## Results at the corners

From the schematic, `signoff sim build/dev/bias/threshold.toml threshold --corner tt,ss_cold,ff_hot -j 2`, where the scratch configuration includes the locked limits, lists sar_threshold as its only cell and names benches/threshold.sp as the bench threshold.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vth_0 (V) | 0.57415 | 0.57412 | 0.57424 |
| vth_32 (V) | 0.59973 | 0.59975 | 0.59973 |
| vth_63 (V) | 0.62451 | 0.62458 | 0.62442 |
| step_mv | 0.7994 | 0.8009 | 0.7966 |
| ladder_ua | 0.545 | 0.495 | 0.599 |
| mid_error_uv | 0.17 | 0.07 | 28.4 |
| leak_shift_uv | 0.0007 | 0.0006 | 0.14 |
| settle_us | 10.8 | 14.3 | 8.6 |
| kick_uv | 19 | 15 | 32 |

The limits that apply are the specification's trim step of 0.6 to 1.0 mV and the plan's budgets of 0.6 uA, 0.47 mV of kick, 0.23 mV (0.05 LSB) of leakage shift at ff_hot and 20 us of settling.

## Step drift

From the schematic, the same configuration with `--corner tt --at temp=-40,27,125`, and likewise for ss_cold and ff_hot, which keep their process, supply and resistor corner while the temperature is swept.

| corner | step at -40 C (mV) | at 27 C | at 125 C | drift at -40 C | drift at 125 C |
|---|---|---|---|---|---|
| tt | 0.8018 | 0.7994 | 0.7946 | +0.30% | -0.60% |
| ss_cold | 0.8009 | 0.7985 | 0.7937 | +0.30% | -0.59% |
| ff_hot | 0.8040 | 0.8015 | 0.7966 | +0.31% | -0.61% |

This is the ladder alone. The trim_step row of the specification measures trip points through the whole comparator, which this bench does not.

The ladder current is highest at ff process and -40 C, 0.654 uA at 1.98 V, against 0.545 uA at tt.

## Crossings and mismatch

At the scratch corners sf (1.62 V, -40 C), fs (1.62 V, 125 C), ff (1.62 V, 125 C, res low) and ss (1.98 V, -40 C, res high), the step was 0.794 to 0.802 mV, settle_us at most 13.1, kick_uv at most 37, and mid_error_uv at most 33.

Five mismatch samples per corner, through a scratch configuration with a sampled row on step_mv, gave steps of 0.796 to 0.802 mV and a mid_error_uv sigma of 117 uV from resistor mismatch. The trim takes that out.

## Kick from the tail node

The bench follows the stated case, in which the load's drain swings. In the preamp the input pair drains sit on cascodes, while the shared tail moves when TOP steps. A scratch copy of the bench that drives the load's source with a 150 mV square wave from a voltage source, instead of the current source, gave peaks of 297 uV at tt and 717 uV at ff_hot. That source is stiffer than the real tail and the peak decays with the ladder's time constant of about 2 to 3 us, so this is an upper bound. How much of it is left at a decision instant has to be seen in the converter benches, and it was not checked here.

## Not run

No noise analysis, no layout, and no run with the rest of the converter.
