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
