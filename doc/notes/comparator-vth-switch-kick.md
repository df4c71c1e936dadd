# Channel charge of the VTH switch kicked VTH

## What was seen

With the first cut of the preamp with offset storage, the trim bench at tt gave a worst offset
after trim of 0.37 LSB (1.75 mV) on 20 mismatch samples, although the trim is searched at the
same supply and temperature. In the worst sample the trip point moved by 4 mV between TRIM = 29
and TRIM = 32, where three trim steps should move it by 2.4 mV.

## Cause

The switch that holds INP on VTH was an nfet_01v8 of W = 0.42 um and L = 4 um, long for low
leakage in hold. When it opens after the offset is stored, about half of its channel charge,
some 3.5 fC, goes into VTH, which the 3 pF of ladder decoupling turns into about 1 mV. The ladder
then settles it through the tap's resistance and the switch tree, whose on-resistance depends on
the trim code, so part of the kick is still there at the decision and it differs from one trim
code to the next. INN sits on VTH, so the kick is a differential error of the decision.

## Fix

The switch is now L = 1 um, a quarter of the channel charge, and a half-size dummy (W = 0.42 um,
L = 0.5 um, source and drain on VTH) switches on the opposite phase and takes back the share that
goes into VTH. Its leakage in hold rises to about 15 pA at ff_hot with TOP at 0 V, well inside
the 400 pA that TOP may leak. With the change, the same 20 samples gave a worst offset after trim
of 0.12 LSB at tt, and the later comparator (with the latch biased from the hold) 0.18 LSB at
every corner.

## How it was shown

`signoff sim signoff/sar_adc.toml trim --corner tt` with its 20 samples, before and after the
change; all from the schematic with the sampler and DAC schematics of that time.
