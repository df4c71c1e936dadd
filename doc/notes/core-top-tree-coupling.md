# H-tree on TOP gave the MSB carry half an LSB

## What was seen
The first drawn core joined the top plates with an H-tree: metal4 leaves and bars in the row gaps, metal5 verticals over the channels. It passed DRC and LVS, but the core's dnl bench on the extracted layout gave -0.51 LSB at the carry into bit 7, -0.47 LSB at bit 6 and -0.30 LSB at bit 5 at tt. The schematic gives 0.001 LSB.

## Cause
The extraction puts a wiring capacitance between TOP and every unit's own bottom plate, and under the H-tree it depended on the unit's place: 0.92 to 1.49 fF. Units along a bar that passes the plate edge get more, units at the array edge and under short bars less. The groups sample these places differently (B8 a checkerboard, B5 a few positions of one kind), so B8 averaged 1.28 fF per unit and the 127 units of B1 to B7 1.35 fF. The step at the carry into bit 7 is the difference of the two sides, so it fell about 8 fF short of one unit with its share of the wiring, about half an LSB. This was found with Magic extractions of scratch copies of `layout/sar_core.tcl` with the bottom-plate routing left out (not kept in the project), reading the coupling unit by unit.

## Fix
Each column now has a straight metal4 spine over its units, as wide as a via4 pad and running through every gap, so every unit sees the same metal of TOP. In the same kind of scratch extraction the coupling became 1.07 fF on every unit (1.01 fF in the last column, which has the ring on its right). A balanced binary tree joins the spines. The DNL fell to at most 0.14 LSB at the three corners (`signoff run signoff/sar_core.toml`, extracted layout).
