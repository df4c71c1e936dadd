# StrongARM decisions need a 50 ps time step

## What was seen
The first runs of the comparator bench used `tran 0.1n 3.1u 0 2n`. After CMPCLK rose, DECN and DECP sat together near 0.8 V for about 70 ns, alternating by a few mV from one time step to the next, while 20 uA flowed through the latch. They then resolved to the wrong side for +0.47 mV. The latch read 0.67 uW at tt, the trip point came out at +10 mV, and a -0.47 mV decision started from DEC = 1 never fell.

## Cause
The regeneration time constant of the latch is below 100 ps. With a 2 ns step the trapezoidal rule turns the growing mode into one that changes sign every step and hardly grows, so the balance point looks stable. The decision finally comes out of numerical error, not out of the input. The truncation error check does not catch it, because nothing moves while the latch sits at its balance point.

## Fix
Every transient with a decision limits the step to 50 ps (`tran 5p T 0 50p`). With a single decision at +0.47 mV the decision time was 1.185, 1.186, 1.186 and 1.196 ns at tt for 5, 10, 20 and 50 ps, 3.296 to 3.304 ns at ss_cold and 0.923 to 0.926 ns at ff_hot. At 100 ps it moved by 7% at ff_hot. The bench at tt then gave a trip point of -0.013 mV and 0.10 uW for the latch, so the 20 uA had been an artefact as well.

Any bench that includes sar_latch needs the same limit. A converter bench with a 20 ns step will take decisions that do not follow the input.

## What else changed on the way
While the step was still too long we blamed the +10 mV trip point on the NOR set-reset latch that sat directly on DECN and DECP, because its two gates are in opposite states and load the two nodes differently. We added the isolation inverters and a NAND latch. With the 50 ps step the NOR version also decides both signs, so that was not the fix. It is kept because it cuts the dependence of the trip point on the previous decision from 0.21 mV to 0.027 mV at the preamp input (trip points searched from DEC = 0 and from DEC = 1 at tt).

## How it was shown
All figures are from the schematic, with `signoff sim build/dev/comparator/x.toml BENCH --corner CORNER` on scratch copies of the comparator bench under build/dev/comparator/ (wave.sp for the waveforms, tmax.sp for the step sweep, hyst.sp with nor/ for the NOR comparison), which are not kept.

## Later: the step guard and reltol

The comparator bench now leaves the step to ngspice everywhere except in the 20 ns after each
rising CMPCLK edge, where the guard of scripts/gen_guard.py holds it to 100 ps. At the default
reltol of 1e-3 that gave a trip point of +0.288 mV at tt, against -0.034 mV with `tran 10n
1.021u 0 50p` throughout. The decision runs on the same short steps in both, so the difference
comes from the long steps between SAMPLE falling and CMPCLK rising, while the latch inputs float
on the storage capacitors. 0.3 mV at the input is about 4 mV there, after a gain of 12.7. With
`.option reltol=1e-4` and the guard the trip point is -0.034 mV again and the decision time
4.40 ns against 4.38 ns, in 48 s instead of 11.5 minutes. At the crossings ss_cold and
ff_hot_passives_high the bench and the same deck at 50 ps throughout, both with the tighter
reltol, gave the same trip points (+0.015 and -0.073 mV), decision times within 0.2% and VTH
shifts within 2 uV. Any bench that stores the offset and takes long steps needs the tighter
reltol.

These figures are from the schematic, by `signoff sim benches/characterisation.toml comparator
--corner tt`, by `make crossings` (see "Block benches at the crossings") and by the same deck with
the reltol line removed or with `0 50p` added to its transients, run through scratch
configurations under build/dev/ that are not kept.

## Later: a guard with half the corners

Each corner of the guard is a breakpoint, after which ngspice starts again at a tenth of the gap
and doubles, so corners every 100 ps cost four to five time points each, three quarters of a
test-mode decision's points. With corners every 200 ps the longest step in the window is 105
ps and a decision takes 482 time points instead of 742. On the decision deck with the drawn
comparator, trip points searched to 6 uV with corners every 50, 100 and 200 ps agreed exactly at
ff_hot (-0.479 mV) and within 44 uV at ss_cold (-0.277, -0.321 and -0.312 mV). With the drawn
latch a decision near the trip point takes 17 to 20 ns, longer than the 12.5 ns window, and a
window of 60 ns at 200 ps gave -0.259 mV at ss_cold, 62 uV (0.013 LSB) from the 100 ps window.
That is below the offset bench's resolution of 40 uV plus its rounding, and the window was kept.
The corners after each rising CLK edge went from 50 to 100 ps, which keeps those steps at 40 ps
or less, against the 200 to 400 ps that broke the logic netlist.

These runs used the project's trip search (`sarbench.trim.trip_point`) in scratch sessions on the
decks that `signoff sim signoff/sar_adc.toml trim --corner ff_hot --samples 0` and `... trim
--corner ss_cold --samples 20` wrote (sample 1), with the guard lines replaced.
