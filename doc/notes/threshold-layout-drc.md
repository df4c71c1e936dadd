# Threshold ladder layout: DRC errors of the first drawing

## What was seen

The first GDS from `layout/sar_threshold.tcl` passed LVS but failed DRC in
`signoff run signoff/sar_threshold.toml --only drc,lvs`. KLayout found 24 m1.2 (metal1 spacing
0.14 um) and Magic 96 met1.2 errors, all at the select inverters of every level. Magic also found 12
capm.11 errors (MIM to unrelated metal3 under 1.34 um) along the bottom edges of both MIM
capacitors.

## Cause

The inverters' gate contacts were strapped up to the metal1 jog with a 0.3 um `wire`, which
extends half its width past both ends. At L = 0.15 um the extra 0.15 um below the gate contact
came within 0.14 um of the source and drain pads. The metal3 strap that takes the MIM bottom plates
to VSS ran 1.0 um below the plates. It is the same net, but outside the plates' own metal3 the
rule treats it as unrelated metal.

## Fix

The gate straps are rectangles from the centre of the gate contact outwards, so they stop at the
contact. The VSS strap runs 2.5 um below the plates, reached by metal3 tabs from each plate.

## Shown by

`signoff run signoff/sar_threshold.toml --only drc,lvs` with the fixed script: drc and lvs pass,
and the whole `signoff run signoff/sar_threshold.toml` ends in SIGNOFF PASS.
