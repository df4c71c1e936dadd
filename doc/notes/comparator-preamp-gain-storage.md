# Preamp gain too low for offset storage

## What was seen

The first preamp with offset storage kept the previous design's resistor loads to VSS and dropped
its cascodes, with ten units of res_high_po (710 kOhm) a side. Its gain to the latch inputs was
5.5 at tt in an AC run with the join closed, against the 10 that the latch's offset and drift
need at ff_hot. A second cut with cascodes whose gates sat on VSS gave 4.3 to 6.4 over the three
corners, and its cascodes went into triode at ff_hot.

## Cause

The lvt pair at L = 0.35 um has an Early voltage of only about 0.7 V at 0.6 uA, so its own output
resistance (1.1 MOhm) shunted the loads. With resistor loads to VSS the gain is also tied to the
output common mode, gm R = (gm / I) V_CM, and a V_CM that gives a gain of 12 at 125 C leaves no
headroom under the pair. Cascodes with their gates on VSS need a Vsg that falls from 0.57 V at
ss_cold to 0.12 V at ff_hot, so no single size kept both the pair and the cascode saturated.

## Fix

The pair is now W = 8 um, L = 0.5 um (the same 4 um^2), the cascodes are wide lvt devices with
their gates on the output common mode, and the loads are lvt NMOS whose gates take the middle of a
resistor string between the outputs. The NMOS set the common mode like diodes, and the string
alone (1.7 MOhm a side of the narrowest res_high_po, which keeps its substrate capacitance low)
sets the gain. The gain to the latch inputs is 13.3 at tt, 11.4 at ss_cold and 13.7 at ff_hot,
with a bandwidth of 2.5 to 4 MHz, and at least 10.6 at every crossing.

## How it was shown

Scratch AC benches under build/dev/ (not kept) with the threshold ladder, the bias and the latch,
run with `signoff sim` at tt, ss_cold and ff_hot; the later figures from the comparator bench
(`signoff sim benches/characterisation.toml comparator`) and the crossings record. All from the
schematic.
