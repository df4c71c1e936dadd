# Model one code apart from the transistors at two inputs

## What was seen
The model's codes of the eight conversion inputs were one apart from the transistor codes at two
inputs at every corner, so model_agreement sat exactly at its limit of 1 LSB. At tt the inputs
centred on codes 4 and 251 read 1 and 254 in the model against 2 and 253 on transistors. At
ss_cold the two were the inputs centred on codes 39 and 216, and at ff_hot those centred on codes
181 and 216 (conversion bench at the trim code it found, 32 at every corner).

The conversion bench now prints the residue at the last decision, V(TOP) - V(VTH) in LSB, from
both. Where the codes agreed, the model's residue less the transistors' ran in a straight line
through mid-scale, about -0.37 LSB at code 39 and +0.24 LSB at code 216 at tt (model from the
block simulations, schematic with the drawn core's extraction for the transistors):

| input centred on code | 4 | 39 | 74 | 110 | 145 | 181 | 216 | 251 |
|---|---|---|---|---|---|---|---|---|
| transistor code | 2 | 37 | 73 | 110 | 145 | 182 | 218 | 253 |
| model code | 1 | 37 | 73 | 110 | 145 | 182 | 218 | 254 |
| residue difference (LSB) | +1.46 | -0.37 | -0.23 | -0.08 | +0.02 | +0.14 | +0.24 | -1.62 |

At the end inputs the model's last trial was another code, so the difference there is over 1 LSB.
A line through zero at mid-scale is a gain error of the model's DAC, about 0.3 LSB at 123 LSB from
mid-scale, which is enough to move the end codes.

## Cause
The group weights were measured with the preamp's input joined to TOP. Its gate then adds 0.26%
to the capacitance on TOP in every weight (about 10 fF, table below). In a conversion this charge takes no part in
the code, because the input joins TOP while it sits at VTH and every search ends with TOP at VTH,
so the gate holds the same charge at both ends. The model took the gate's capacitance into every
DAC step but not the charge that the gate shares with TOP when it joins (the pedestal comes from
the hold bench, which keeps the input on VTH). Its DAC therefore moved TOP about 0.26% too little
for a given code.

At ff_hot the gain error alone moved no code. It moved the model's residues at the inputs centred
on codes 181 and 216 by +0.18 and +0.30 LSB, to within 0.04 LSB of the comparator's threshold,
and there the model's seeded noise draw (0.047 LSB rms, an estimate from .noise) turned both last
decisions. The transistors, whose transients carry no noise, decided 0.

A smaller part came from where the weights were taken. The old deck switched the small groups
with TOP near 0.9 V, while the search decides near VTH, and the top plate's own capacitance
changes with its voltage (the sampler's dummy channels and junctions).

Block runs at tt (the weights deck and its variants on the tt netlists of the conversion bench),
sum of the weights over 255 LSB:

| preamp input | TOP while a group is switched | sum of weights / 255 LSB |
|---|---|---|
| joined | 0.6 to 0.9 V, small groups near 0.9 V (old deck) | 0.97869 |
| on VTH | 0.6 to 0.9 V | 0.98124 |
| on VTH | about VTH (new deck) | 0.98180 |
| joined | about VTH | 0.97933 |

A hold of each input with the plates stepped as the transistors converted it gave the residues
of the conversions within 0.03 LSB with the input joined as in a conversion, and within 0.04 LSB
with the input kept on VTH. The model's equation with the old weights and the hold bench's
pedestal missed them by -0.46 LSB at code 4 and +0.33 LSB at code 251. With the weights of the
new deck it missed them by at most 0.08 LSB.

## Fix
The weights deck (`benches/model_weights.sp`) now keeps the preamp's input on VTH, as the hold
bench does, and switches each group about VTH. The deck has one slot per group at code 128, whose
input sits half the group's step above VREF/2 (the MSB group's below), so that switching the group
alone takes TOP from one side of VTH to the other. It runs sar_afe_tracking, the analog top with
its comparator's SAMPLE on a pin of its own, which the model bench types out from the analog
top's netlist for every run. The analog top's wiring of the bottom plates therefore stays in the
model, and the planted fault that swaps BP_N6 and BP_N5 on the core's instance still reaches the
model's SNDR. The deck also reads VTH at TRIM = 32, and the model takes its residue and its
threshold from that VTH, with the comparator's offset referred to it.

The model converts the eight inputs of the agreement with its noise off, because transistor
transients in ngspice carry no device noise. The tone and its SNDR keep the noise.

Three other ways of taking the gate out were tried and dropped:
- The blocks of the analog top placed in the deck one by one, as the hold bench places them, gave
  the same weights, but then no parameter of the model depended on the analog top's own wiring,
  and the planted fault would no longer have reached the SNDR.
- Weights taken with the preamp's input joined and scaled by one factor, the ratio of a small
  group's step from a held input back to VTH (where the gate's charge drops out) to its step
  about VTH, summed to 251.21 to 251.33 LSB at ss_cold against 251.13 LSB, and the residue
  difference at code 251 grew from -0.05 to -0.09 and -0.15 LSB (convert at ss_cold, with group 1
  taken from both sides and group 3 from above).
- Weights taken from a held input back to VTH for every group put the top plate's bow into the
  large groups. The model's record then lost the array's DNL of -0.105 LSB at code 128 (0.0005
  LSB with such weights, an Icarus run of the model on the tt parameters), because the
  transition at code 128 sits at VTH, where no bow acts.

## How it was shown
`signoff sim signoff/sar_adc.toml convert --corner CORNER` at tt, ss_cold and ff_hot, before and
after the fix (transistors on the schematic with the drawn core's extraction, logic as RTL;
model from the block simulations at the same corner), and
`signoff sim signoff/sar_adc.toml model --corner CORNER` for the SNDR. Before the fix means the
conversion bench with its residues and the old weights deck, and the model's noise on. Residue
differences are the model's less the transistors', in LSB.

Codes (transistors, then the model before and after the fix):

| corner | transistors | model before | model after |
|---|---|---|---|
| tt | 2, 37, 73, 110, 145, 182, 218, 253 | 1, 37, 73, 110, 145, 182, 218, 254 | 2, 37, 73, 110, 145, 182, 218, 253 |
| ss_cold | 2, 38, 73, 110, 145, 182, 217, 253 | 2, 37, 73, 110, 145, 182, 218, 253 | 2, 38, 73, 110, 145, 182, 217, 253 |
| ff_hot | 1, 37, 73, 110, 145, 182, 218, 254 | 1, 37, 73, 110, 145, 183, 219, 254 | 1, 37, 73, 110, 145, 182, 218, 254 |

Residues and residue differences (LSB) of the inputs centred on each code:

| corner | | 4 | 39 | 74 | 110 | 145 | 181 | 216 | 251 |
|---|---|---|---|---|---|---|---|---|---|
| tt | transistor residue | -0.722 | +0.858 | +0.566 | -0.787 | +0.852 | -0.472 | -0.720 | +0.904 |
| | model residue after | -0.850 | +0.753 | +0.487 | -0.842 | +0.812 | -0.513 | -0.776 | +0.838 |
| | difference before | +1.456 | -0.369 | -0.227 | -0.084 | +0.021 | +0.141 | +0.242 | -1.616 |
| | difference after | -0.128 | -0.104 | -0.079 | -0.056 | -0.041 | -0.041 | -0.057 | -0.067 |
| ss_cold | transistor residue | -0.364 | -0.830 | +0.736 | -0.715 | +0.809 | -0.666 | +0.924 | +0.469 |
| | model residue after | -0.449 | -0.914 | +0.662 | -0.784 | +0.762 | -0.697 | +0.879 | +0.423 |
| | difference before | -0.388 | +1.677 | -0.186 | -0.073 | +0.003 | +0.126 | -1.760 | +0.302 |
| | difference after | -0.086 | -0.084 | -0.074 | -0.069 | -0.048 | -0.031 | -0.044 | -0.046 |
| ff_hot | transistor residue | +0.755 | +0.485 | +0.334 | -0.866 | +0.933 | -0.246 | -0.353 | -0.569 |
| | model residue after | +0.604 | +0.385 | +0.274 | -0.896 | +0.898 | -0.262 | -0.369 | -0.583 |
| | difference before | -0.560 | -0.391 | -0.232 | -0.077 | +0.039 | +0.183 | +0.304 | +0.423 |
| | difference after | -0.151 | -0.100 | -0.061 | -0.031 | -0.035 | -0.016 | -0.015 | -0.015 |

| corner | agreement_lsb before | after | max_residue_difference_lsb after | sum of weights before (LSB) | after | sndr_db before | after |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 0.128 | 249.57 | 250.36 | 49.147 | 48.905 |
| ss_cold | 1 | 0 | 0.086 | 250.46 | 251.13 | 48.868 | 48.948 |
| ff_hot | 1 | 0 | 0.151 | 248.53 | 249.38 | 48.873 | 49.065 |

The transistor codes and residues are the same before and after, since the fix is in the model.
With the planted fault that swaps BP_N6 and BP_N5 applied to a copy, the model bench read an SNDR
of 21.3 dB at tt (`signoff sim signoff/sar_adc.toml model --corner tt` in that copy).
The SNDR is an estimate, because the model's comparator noise comes from .noise. The tt figure
before the fix comes from the model bench as it was, with its own transistor conversions.

The differences left after the fix are small against 1 LSB. At tt they add up from three parts,
which block runs show:

| part | size at tt (LSB) | cause |
|---|---|---|
| a constant | about -0.04 | VTH at the last decision of a conversion sits 0.03 to 0.14 mV below the static ladder output that the model takes, and the join switch leaves a constant charge on TOP, which the model carries in its offset instead |
| a bow, ends against mid-scale | about -0.06 at codes 4 and 251 | the top plate's own capacitance between the held input and VTH differs from the capacitance about VTH |
| a slope | -0.024 at code 4 to +0.027 at code 251 | the hold bench drives SAMPLE with 5 ns edges through 1 kOhm, and the logic drives it with 0.3 ns edges through 2 kOhm, so the pedestal in a conversion differs by about 0.1 mV at the end inputs |

At ff_hot the slope is larger (-0.15 LSB at code 4 against -0.015 LSB at code 251), and it was
not split into parts there. The block runs at tt were variants of the weights deck and of the
hold bench, with the plates stepped to the transistor codes and TOP read at the last decision, on
the tt netlists of the conversion bench, run with ngspice outside signoff from scratch copies that
are not kept in the project.

## CPU time
CPU time (user and system) of `signoff sim signoff/sar_adc.toml BENCH --corner tt`, run one at a
time on this machine at a load average of 1 to 4 from other work:

| bench | before (transistor conversions in the model bench) | after |
|---|---|---|
| convert | 395 s | 784 s |
| model | 867 s | 202 s |
| both | 1262 s | 986 s |

The block simulations took 248 s of CPU one after the other at tt, run by a script through the
model bench's own functions outside signoff (hold 106 s, tracking time constant 70 s before its
transients were cut to 1.2 us and 45 s after, offset 39 s, weights 28 s, noise 5 s). The rest of
the rise in convert is most likely the cost of running its four pairs side by side instead of one
after the other, which the design note "convert_tt ran out of time in CI, and CI took over 30
minutes" measured for another deck. The model fault reruns only the model bench at every corner,
so it no longer converts on transistors. With the tt figures at all three corners, a sign-off
with the fault takes about 47 CPU-minutes less than before.
