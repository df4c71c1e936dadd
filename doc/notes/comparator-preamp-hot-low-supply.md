# Preamp outputs stuck high when hot at low supply

## What was seen
The trim-step bench at ss, 1.62 V and 125 C left DEC at 1 whatever the input. At that time each side of sar_preamp was loaded by four nfet_01v8 (W = 0.42 um, L = 12 um) in series with their gates on VDD. An operating point of sar_bias with the preamp, both inputs at 0.6 V, put both outputs at 1.48 to 1.49 V with a gain of 0.001 at ss, tt and ff with 1.62 V and 125 C. At ff_hot (1.98 V, 125 C) the preamp still amplified, but with a gain of 2.2 and an output common mode of 0.66 V.

The comparator benches had not shown this. They feed the tail from a fixed 0.25 uA instead of sar_bias, and with that current they gave a gain of 5.66 at ff_hot.

## Cause
A long NMOS with its gate on VDD acts as a resistor only while it has plenty of gate drive. As the output rises, the segments near the output lose gate drive and the load resistance rises. It also rises with temperature, as the mobility falls. The beta multiplier in sar_bias runs in weak inversion, so its current n Vt ln(8) / R rises with temperature as well. A higher tail current raises the outputs, which raises the load resistance, which raises the outputs further. At 1.62 V there is little gate drive to begin with, and at 125 C this positive feedback pins the outputs near the tail, with the pair and cascodes out of saturation. At 1.98 V it stops at an output common mode of 0.66 V, with a gain of 2.2.

## Fix
The loads are now res_high_po of the bias resistor's own unit (W = 1 um, L = 218 um), eight in series per side, about 570 kOhm at tt. The tail is five unit currents, each n Vt ln(8) over the four-unit bias resistor, and each side carries half of the tail into twice that resistance. The output common mode is therefore five times the drop across the bias resistor (71 mV at tt, hence 0.355 V). It rises roughly in proportion to absolute temperature and no longer runs away, and gm R follows the same ratio of matched resistors.

With the new loads sar_bias and the preamp settle at these operating points (inputs at 0.6 V, gain from a 1 mV step on INP). The ss conditions use the high resistor and capacitor corner of ss_cold, the ff conditions the low corner of ff_hot.

| process, VDD, temperature | tail (uA) | output CM (V) | gain | pair Vsd (V) | cascode Vsd (V) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.25 | 0.355 | 5.36 | 0.187 | 0.445 |
| ss, 1.62 V, -40 C | 0.87 | 0.271 | 4.87 | 0.198 | 0.693 |
| ss, 1.62 V, 27 C | 1.08 | 0.346 | 5.50 | 0.202 | 0.500 |
| ss, 1.62 V, 125 C | 1.36 | 0.463 | 6.01 | 0.214 | 0.217 |
| tt, 1.62 V, 125 C | 1.54 | 0.465 | 5.29 | 0.178 | 0.169 |
| ff, 1.62 V, 125 C | 1.80 | 0.468 | 3.93 | 0.138 | 0.128 |
| ff, 1.98 V, 125 C | 1.85 | 0.481 | 4.40 | 0.172 | 0.122 |
| ff, 1.98 V, -40 C | 1.21 | 0.289 | 4.74 | 0.166 | 0.582 |

The gain now stays between 3.9 and 6.0 at every condition. It is lowest at ff and 125 C, where the output common mode is highest. There the cascodes keep only 0.12 to 0.13 V and the pair 0.14 V at 1.62 V, about four thermal voltages at 125 C. That is the smallest margin left in the preamp, and any further rise of the load resistance or the bias current would cost gain there first.

The comparator benches with their fixed tail current were run again with the new loads, including the two hot low-supply conditions (ss_cold at 125 C and ff_hot at 1.62 V). Every decision was right. The gain was 5.69 and 4.00 and the decision time 3.11 and 1.88 ns at those two conditions. The full tables are in "Comparator characterisation", section "Results at the corners".

## How it was shown
All figures are from the schematic. The operating points come from an op deck of sar_bias and sar_preamp with both inputs at 0.6 V, run with `signoff sim` at each condition through a scratch configuration, which is not kept. The failing figures before the change come from the same kind of deck. The bench figures come from `signoff sim benches/characterisation.toml BENCH --corner ss_cold --at temp=125` and `--corner ff_hot --at vdd=1.62` for the four comparator benches. The trim-step bench, where the fault was found, was run again after the change, as below.

After the change, `signoff sim signoff/sar_adc.toml trim_step --corner ss_cold`, which finds the trip points at -40, 27 and 125 C at 1.62 V, gave a trim step of 0.801, 0.798 and 0.793 mV and a drift of 0.59%.
