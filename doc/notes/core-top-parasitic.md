# Drawn TOP parasitic pulls a below the budget at ff_hot

## What was seen
With the spines fed from above the dummy ring (risers between the ring's units and a binary tree in metal4 above the ring), the extraction gave 65 fF from TOP to VSS. The core's dnl bench, with the preamp's input on TOP, gave a = 0.9775 at tt and 0.9727 at ff_hot, against 0.9920 at ff_hot on the schematic. The budget in SAR ADC architecture asks for at least 0.98 at the cap-low corner.

## Cause
The feed tree and its risers ran over bare field and beside the ring's grounded plates. A Magic extraction of a scratch copy of `layout/sar_core.tcl` without the tree, the risers and the sampler (not kept in the project) had about 24 fF less from the top plates to VSS.

## Fix
The feed tree now runs in metal5 over the top four rows of the array, where TOP's own plates and spines lie beneath it, and its root rises straight into the sampler. TOP to VSS fell to 54 fF and a rose to 0.9802 at tt, 0.9834 at ss_cold and 0.9759 at ff_hot (`signoff sim signoff/sar_core.toml dnl --corner CORNER`, extracted layout). The DNL at the carries rose from 0.09 to 0.14 LSB at ff_hot, because the tree now couples a little to the bottom plates of the top rows.

a at ff_hot is still 0.004 short of the budget. The end inputs of the conversion rows stay inside the range down to a = 0.965, but part of the margin that the budget keeps is used up. Flat extractions of scratch copies split the 54 fF into about 15 fF from the top plates themselves, 21 fF from the spines where they cross the gaps between plates (nearly the same at a third of the width, so it is fringe field), and 18 fF from the feed tree, the trunk and the sampler's wiring. This is open for the converter's budget.
