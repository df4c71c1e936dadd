# Latch inputs kicked by the input pair's channel charge

## What was seen

The first comparator with offset storage kept a StrongARM latch, with an NMOS lvt input pair of
5 um^2 on the floating latch inputs. On 20 mismatch samples at tt its trim searches and trip
points looked sound, but at ff_hot the trip point moved from the 27 C value by up to 7 mV, and
the offset at ff_hot spread about as widely as the preamp pair's own offset (sigma near 6 mV).
The preamp and its storage were right: in the worst sample the preamp's output difference at the
latch inputs passed through zero within 0.1 mV of VTH. Yet the latch decided 0 with the latch
inputs 76 mV apart the other way.

Waveforms at 50 ps steps showed why. When CMPCLK turned the latch's tail on, both latch inputs
fell by about 0.35 V within 0.3 ns, and their difference changed sign. A double-tail latch, tried
next, did the same.

## Cause

The latch inputs float on the storage capacitors, and on the nanosecond scale the other plate of
each capacitor floats too, on the preamp's high-impedance output with a few tens of fF. Each input
therefore sees only about 30 fF to a fixed node. When the tail turns on, the pair's source falls
from about 0.9 V to ground and each device fills its channel, drawing a charge of about
Cox W L (VG - Vth) from its gate. That is tens of fF times several hundred mV, and the device with
the higher gate draws more, so the difference is pulled back by more than itself. The effective
gain from the latch inputs to the decision was below zero near the trip point, and the latch's own
offset, divided by that small and temperature-dependent gain, set the trip point.

## Fix

The latch's input pair is now biased from the moment the input is held, by a long NMOS tail
enabled from SAMPLE (about 2.5 uA at tt, only while the input is held), before the preamp opens
its reset switches one delay cell later. The channel charge is then drawn while the latch inputs
are still tied to the reset level, and stays constant afterwards. CMPCLK only releases the
precharge of the input pair's drains, which integrate the difference, and a separate stage
regenerates. The decision now takes about 6 ns at tt instead of 1 ns, so the benches' time-step
guard covers 20 ns after each rising edge of CMPCLK.

## How it was shown

Scratch decks under build/dev/ (not kept), made from the corner decks that `signoff sim
benches/characterisation.toml drift --corner ff_hot --samples 8` wrote, with `wrdata` of the latch
nodes at 50 ps steps; all from the schematic.
