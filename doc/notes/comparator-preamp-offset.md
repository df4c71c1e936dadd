# Preamp offset above its budget

## What was seen
Over the five mismatch samples at tt the preamp offset ranged from -15.2 to +7.5 mV (sigma of the five 8.9 mV), and the trip point of the whole comparator from -13.2 to +5.8 mV (sigma 7.6 mV). The preamp budget asks for a sigma of 4 mV or less (SAR ADC architecture, Blocks). Five samples give a rough sigma only, but the device spread below says the same.

## Cause
The input pair is sized as the architecture asks, W L near 4 um^2 at L = 0.35 um. The kit's mismatch model gives that pfet_01v8_lvt a larger spread than the budget assumed. In one sample with 24 diode-connected copies of each device at its own current, the spread of Vgs was:

| device | W / L (um) | current | sigma of Vgs |
|---|---|---|---|
| pfet_01v8_lvt, input pair | 11.5 / 0.35 | 0.625 uA | 5.5 mV, 4.6 mV in a second sample |
| pfet_01v8_lvt, twice the area | 23 / 0.35 | 0.625 uA | 2.8 mV, 3.5 mV |
| pfet_01v8, cascode | 0.42 / 0.18 | 0.625 uA | 18 mV |
| nfet_01v8, load segment | 0.42 / 12 | 0.2 uA | 2.4 mV, 2.8 mV |
| pfet_01v8, latch input | 1 / 0.5 | 5 uA | 8.6 mV, 8.0 mV |

The pair alone therefore gives about 7 mV of offset sigma. The cascodes add about 2 mV, because their spread reaches the pair's drains and the pair's output resistance turns it into current (an attenuation of about 1/12). The latch adds 2 to 3 mV at the preamp input after the gain of 6. The loads add well under 1 mV.

## Options
We left the pair at the size the architecture gives, because the trade is the converter's and not the comparator's. Meeting 4 mV needs a pair of about 13 to 16 um^2 (W of 37 to 46 um at L = 0.35 um). The input capacitance on TOP, now 7 fF near 0.6 V and 16 to 21 fF at INP = 0.3 V, would grow about fourfold, which uses much of the 2% top-plate parasitic allowance and makes it depend on the input. A pair of twice the area would give about 4.4 mV with twice the capacitance. The other way is a wider trim: with a total sigma near 8 mV the trim range of about +-19 mV covers only 2.4 sigma. Enlarging the cascodes does not help much, because a longer pfet_01v8 has a much higher threshold and takes the headroom that the pair needs at ff_hot.

## How it was shown
The offsets are from the schematic, from `signoff sim build/dev/comparator/x_mc.toml comparator --corner tt --samples 5 -j 2` on `benches/comparator.sp`. The device spreads are from a scratch deck under build/dev/comparator/ (mm.sp, run with `--samples 2`), and the input capacitance from an AC run of another (cin.sp), neither of which is kept.
