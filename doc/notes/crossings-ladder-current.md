# Threshold ladder: current over budget at ss, -40 C with low resistors

## What was seen

At the crossing ss_cold_passives_low (ss, 1.62 V, -40 C, res and cap low), benches/threshold.sp
gave a ladder current of 0.662 uA against the ladder's budget of 0.6 uA in SAR ADC architecture,
Blocks. From the schematic, by `make crossings CROSSING_BENCHES="sampler_sweep threshold"`.

## Cause

The current is VREF over the whole res_high_po ladder, so it is set by the resistor corner and the
temperature alone. Low resistors at -40 C give the smallest ladder resistance. The budget comes
from the ladder's share of the power at 1.8 V and 27 C, typical (0.545 uA there), and the
specification judges power at typical only.

## Fix

None made. No row of the specification is missed. A longer ladder would cost settling time, which
is 8.7 to 14.5 us at the crossings against 20 us.
