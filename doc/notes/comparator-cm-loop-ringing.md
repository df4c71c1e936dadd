# Preamp output common mode rang after every trial

## What was seen
In a conversion at tt the preamp's output common mode, (dp + dn)/2, rang at about 6 MHz after
every trial and every CMPCLK edge. It swung by 190 to 250 mV, each half-cycle about 0.6 of the
one before, and still moved by 50 to 100 mV at the next decision. The differential output
settled, so no row failed, but the loop was close to oscillation and its swing added to the
excursion of the floating latch inputs.

## Cause
The NMOS loads and the cascodes take their gates from `cm`, the midpoint of the two resistor
strings, which closes a common-mode loop. It has one pole at `cm` (0.85 MOhm of string against
about 0.3 pF of load and cascode gates) and one at the outputs, and 40 dB of gain at low
frequency. Broken at `cm`, the loop crossed 0 dB at 3.4 to 6.9 MHz with 12 to 25 degrees of phase
margin and only 2.8 to 8.2 dB of gain margin at tt, ss_cold and ff_hot, the least of each
while converting.

## Fix
A series RC from `cm` to VSS, XRDAMP (res_high_po, W = 0.35 um, L = 51 um, about 50 kOhm) and
XCDAMP (30 x 30 um MIM, about 1.8 pF, the largest single MIM that the kit's generator draws). Above its zero near 1.7 MHz the node is resistive, so
the strings and XRDAMP form a flat divider and the outputs' own pole sets a single-pole
crossover near 1.5 to 2.4 MHz. The differential signal never sees the network, because `cm` is
an AC ground for it. A capacitor across each half of the strings was not used, because it
would load the differential outputs and slow the settling after a saturating trial.

With the damping the loop has 70 to 75 degrees of phase margin while tracking and 86 to 90
degrees while converting, and at least 16.7 dB of gain margin, at the three corners and the six
crossings. After a 10% step of the tail current the output common mode settles without passing
its final value on the schematic (0% at tt, ss_cold and ff_hot) and passes it by at most 0.019%
on the drawn cell, where the undamped loop swung 74% of its first excursion past it. A first cut
with a 31 um capacitor gave the same margins within 2 degrees.

## How it was shown
The loop gain comes from `sarbench/cmloop.py`, which breaks the schematic at `cm` and finds the
loop gain by double injection (Middlebrook), checked against loops with a known answer in
`tests/test_loopgain.py`:
`signoff sim benches/characterisation.toml cmloop_ac --corner tt,ss_cold,ff_hot` and
`signoff sim benches/crossings.toml cmloop_ac --corner ss_cold,ff_hot_low_supply,sf_cold,fs_hot,ss_cold_passives_low,ff_hot_passives_high`,
and the first of these on a scratch copy of the project with XRDAMP and XCDAMP taken out for
the undamped figures.
The step response is `benches/cmloop.sp`, the bench of the comparator's cm_loop_overshoot row:
`signoff sim signoff/sar_comparator.toml cmloop --corner tt,ss_cold,ff_hot --schematic`, run
with and without the damping, and `signoff run signoff/sar_comparator.toml` on the drawn cell. The comparator record, "Common-mode loop", has the
tables.
