# Sampler: pedestal over budget when hot

## What was seen

benches/hold.sp gave a largest pedestal of 0.683 mV at ff_hot, 0.693 mV at fs_hot and 0.761 mV at
ff_hot_low_supply, against the sampler's pedestal budget of 0.5 mV in SAR ADC architecture,
Blocks. At tt it is 0.435 mV. The held error, pedestal and droop together, stays within the
specification's 2 mV (0.667, 0.989 and 0.850 mV). From the schematic, with the present preamp, by
`signoff sim signoff/sar_adc.toml hold --corner ff_hot,tt -j 2` and `signoff sim
benches/crossings.toml hold --corner fs_hot` (and `--corner ff_hot_low_supply`).

## Cause

Not found yet. The pedestal changes sign over the input range (-0.63 mV at code 4 and +0.68 mV at
code 251 at ff_hot), and its largest value is at an end of the range at every corner run. That
points to the charge of the NMOS and PMOS halves of the gate, which vary in opposite directions
with the input, no longer cancelling against their dummies when hot.

## Fix

None made. The held-error row still passes, and the pedestal's change between the trim point and a
corner is part of the offset budget, so it has to be looked at again with the comparator that
stores its offset.

## With the drawn core

The extracted core gives the same picture. benches/hold.sp, now with sar_core and the preamp held
in tracking, gave a largest pedestal of 0.698 mV at ff_hot_low_supply and 0.600 mV at fs_hot, by
`make crossings CROSSING_BENCHES="sampler_sweep startup hold comparator"`, and 0.642 mV at ff_hot
and 0.353 mV at tt, by `signoff sim signoff/sar_adc.toml hold --corner ff_hot,tt`. Every one of
these is at code 251. At the hot corners the pedestal rises with the input, from -0.36 mV
(ff_hot) or -0.21 mV (ff_hot_low_supply) at code 4 to its largest value at code 251, and the cold
crossings stay within 0.31 mV. The held error is at most 0.841 mV (fs_hot).

A scratch copy of hold.sp that reads TOP 20 ns, 100 ns, 0.5 us and 0.9 us after the hold edge
(build/dev/hold_probe.sp, run with `signoff sim` at fs_hot on a copy of the crossings
configuration, not kept) shows that the pedestal is there 20 ns after the edge: +0.614 mV at
code 251 and -0.163 mV at code 4, against +0.600 and -0.156 mV at 0.9 us. So it is charge that
the gate and its dummies leave on TOP as they turn off, not droop. The leakage only adds its
0.24 mV over the rest of the hold at code 251, which is the difference between the held error
and the pedestal there.

The core was not changed. All figures are from the extracted core with the schematics of the
other blocks.
