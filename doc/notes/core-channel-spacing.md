# Bottom-plate tracks too close to the next unit's MIM

## What was seen
The first layout put the bottom-plate tracks 0.5 um apart in the 3.5 um channel beside each column, with the metal3 stubs reaching the last track. Magic's full rules flagged 31 places of capm.11 (MIM cap to unrelated metal3 under 1.34 um), and KLayout's deck flagged capm.2b_a (bottom plate to other metal3 under 1.2 um) between the bottom row of the dummy ring and the top bus.

## Cause
A stub that reaches the fifth track ends 1.14 um from the next column's MIM, and the buses started 0.9 um below the ring's plates. Both rules are wider than the plain metal3 spacing.

## Fix
The tracks are now 0.45 um apart, so the longest stub ends 1.25 um from the next plate and 1.45 um from its MIM, and the buses start 1.5 um below the ring. Both decks report no violation (`signoff run signoff/sar_core.toml --only drc`).
