# Offset after trim missed at ff_hot

## What was seen

The trim bench with 20 mismatch samples meets the offset row at tt (worst 0.086 LSB) and at
ss_cold (worst 0.246 LSB), but misses it at ff_hot. There the worst sample is 0.98 LSB
(4.6 mV) against 0.5 LSB, and 5 of the 20 samples are above 0.5 LSB. The trim codes were found
at 1.8 V and 27 C on the ff process, so what remains at 125 C and 1.98 V is the drift of each
sample's offset between those two conditions. The residuals spread as -4.3 to +4.6 mV, with a
sigma of 2.1 mV, and the drift does not follow the size of the offset. One sample trimmed to
code 32 (no offset at 27 C) ends at +4.6 mV, and one trimmed to code 55 (-18 mV) moves by only
1.7 mV.

The sign-off run draws this row's mismatch samples at tt only, so it does not show the miss. It
stands in the pending list as a project row of its own.

## Cause

The comparator bench with 20 mismatch samples at ff_hot and at ff, 1.8 V, 27 C gives a drift
of the trip point with a sigma of 1.9 mV (largest 4.5 mV). Of this, the preamp's own offset
drifts with a sigma of 1.4 mV, and the part that comes from the latch, referred to the input
through the preamp gain of about 4.4, with a sigma of 1.6 mV. The two parts are of similar size
and largely independent. The preamp pair runs in weak inversion, where the part of its offset
that comes from current-factor mismatch scales with the thermal voltage, and its short cascodes
and low output resistance add a part that changes with the drain voltages. The latch is built of
minimum devices whose offset and leakage mismatch grow at 125 C.

The offset budget allowed 1.4 mV for the drift of the comparator offset with supply and
temperature in total, so the drift alone is over budget by a factor of 1.5 (sigma), and the
worst of 20 samples by a factor of 3.

## Attempts

1. Larger latch devices, in a scratch copy: input pair W = 2 um, L = 1 um (4 times the area)
   and regeneration devices W = 0.84 um, L = 0.3 um. The latch part of the drift fell from a
   sigma of 1.6 mV to 0.9 mV, but the total stayed at 1.9 mV (largest 5.3 mV), because the
   preamp part is unchanged. Not adopted.
2. Larger preamp cascodes (W = 1.5 um, L = 0.5 um), in a scratch copy: 8 of 20 samples at
   ff_hot and 6 of 20 at ff, 1.8 V, 27 C failed the bench's own decision checks. Not adopted.

A larger input pair cannot be bought within the top-plate parasitic that keeps a at 0.98 or
above at cap low (a is 0.982 at ff_hot now), so halving the preamp's mismatch would need a
larger DAC as well. The remaining choices are a larger array with a larger pair, or offset
storage in the comparator, which would remove the drift at every conversion. Both change the
architecture, and the row stays in the pending list until one of them is made and reviewed.

## How it was shown

All figures are from the schematic. The trim figures come from `signoff sim
signoff/sar_adc.toml trim --corner ff_hot --samples 20 -j 3` (and the same at tt and ss_cold).
The drift split comes from `signoff sim benches/characterisation.toml comparator --corner ff_hot
--samples 20` and the same with `--at temp=27 --at vdd=1.8`, each with its own `--out` folder,
for the design and for the two scratch copies under build/dev/, which are not kept. The
comparator bench drives the tail from a fixed 0.25 uA instead of sar_bias.
