# sar_threshold: tree leakage moved every tap at ff_hot

## Symptom

The first tree used NMOS switches alone (nfet_01v8 W=0.5 L=0.5, gates at VDD or VSS). At ff_hot the threshold bench read mid_error_uv = -980, so VTH at TRIM = 32 sat 0.98 mV (0.21 LSB) below VREF/2, while leak_shift_uv was only -4. At tt the same figure was -0.2 uV. The command was `signoff sim build/dev/bias/threshold.toml threshold --corner ff_hot` with the scratch configuration described in the characterisation note, on the schematic.

## Cause

The drop across the selected path was small, so the taps themselves had moved. Every switch has two n+ junctions to the substrate, and at ff and 125 C each of them leaks about 7.9 pA at 0.6 V (from `@m...[ibd]` and `[ibs]` in the op). The 252 junctions of the tree draw about 2 nA out of the fine section, and through the ladder's Thevenin resistance of about 0.5 MOhm that lowers all 64 taps by about 1 mV. The trim is found at 27 C, where this leakage is negligible, so the shift would appear in full as offset drift at 125 C, against a plan budget of 0.05 LSB (0.23 mV).

## Fix

Each switch became a transmission gate, nfet_01v8 and pfet_01v8 both W=0.42 L=0.5. The p+ junctions of the PMOS leak from the n-well at VDD into the node, against the NMOS junctions that leak out of it. With the kit's models a W=0.42 junction at ff_hot leaks -7.06 pA on the NMOS and +7.29 pA on the PMOS, so the net leakage of the tree drops by about 30 times. The same bench now reads mid_error_uv = 28.4 and leak_shift_uv = 0.14 at ff_hot.

The cancellation rests on the model's n+ and p+ junction currents being alike at 125 C. At 27 C they differ by more than two times, but both are in the fA range there.
