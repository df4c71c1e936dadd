# Bias: top-plate via too close to the MIM bottom plate

## What was seen
The first cut of the drawn bias took each MIM top plate out on metal4 to a via3 0.7 um left of the bottom plate. KLayout's deck flagged 6 places of capm.2b_a (bottom plate to other metal3 under 1.2 um) and Magic's full rules 28 places of capm.11 (MIM to unrelated metal3 under 1.34 um), all at the via3's metal3 pad of XCS and XC1 (`signoff run signoff/sar_bias.toml --only drc,lvs,pex`).

## Cause
The pad's metal3 ended 0.49 um from the bottom plate, which passes the plain metal3 spacing but not the MIM rules. The core met the same rules (see "Bottom-plate tracks too close to the next unit's MIM").

## Fix
The via3 now stands 1.8 um from the plate, and both capacitors moved 1.3 um to the right to make room. Both decks report no violation with the same command.
