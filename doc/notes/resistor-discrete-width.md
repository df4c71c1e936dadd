# Resistors moved to the kit's discrete width

## What was seen

The bias resistor (four segments of 1 um by 218 um) and the threshold ladder (every resistor 2 um
wide, fine units of 7.8 um, coarse segments of 810 um) were drawn in widths that the kit does not
draw. The kit's Magic generators offer res_high_po only in the discrete widths 0.35, 0.69, 1.41,
2.85 and 5.73 um, and Magic's sky130 tech file notes that the resistor requires discrete widths.
Both layout scripts had to lift the width limits of the 1.41 um generator to get the 1 um and 2 um
resistors. Nothing failed: the kit's SPICE model of res_high_po is a scalable fit, and DRC, LVS and
every row passed. Only the discrete widths are the qualified ones, though, and a product IP review
will look for them.

## Cause

The widths were picked on the schematic, where the scalable model takes any width, and the
drawings followed the schematics. The ladder's 2 um came from the design review's fix for the
contact heads, which have no temperature coefficient in the model and must stay a small share of
each fine unit.

## Fix

Both cells now use 1.41 um, which still keeps every ladder resistor at one width of at least
1.4 um, as SAR ADC architecture, Blocks, asks. The scripts call the 1.41 um generator with its own limits.
The lengths give the same resistance at tt as before:

| resistor | before (w x l, um) | now (w x l, um) | about, at tt |
|---|---|---|---|
| bias segment, XR1 to XR4 | 1 x 218 | 1.41 x 307.9 | 71.2 kOhm |
| ladder fine unit | 2 x 7.8 | 1.41 x 5.18 | 1.47 kOhm |
| ladder coarse segment | 2 x 810 | 1.41 x 571.89 | 132 kOhm |

The bias length was trimmed on bias_branch until the unit current read 0.250 uA at tt again. For
the ladder we made both lengths about 0.2% longer than an exact copy of the old resistance, because
the res_high corner moves a 1.41 um resistor a little less than a 2 um one and the copy drew 0.2%
more current at ss_cold. The coarse length is what a serpentine of four 143.37 um legs extracts to,
and the fine unit is 5.18 um because 5.175 um came out of the extraction as 5.18 um.

Magic extracts the drawn resistors as sky130_fd_pr__res_high_po_1p41. The kit's model library
defines that device as sky130_fd_pr__res_high_po at w = 1.41 um, so the schematics keep
res_high_po with w = 1.41 and both views simulate the same model. LVS matches them.

The ladder's fine columns keep their 2.48 um pitch, which the level-1 switches under the taps need.
The generator draws the legs of a serpentine 0.48 um apart, so each coarse serpentine is now
centred over its four columns, with 2.84 um to the next one, and the end dummies stand at that
same distance. By the area figure of each `signoff run`, the bias cell grows from 8774 to
12547 um² (now 39.9 x 314.3 um), and the ladder shrinks from 58118 to 47041 um² (now
181.1 x 259.8 um).

## Shown by

Bias, schematic, `signoff sim benches/characterisation.toml bias_branch --corner tt,ss_cold,ff_hot`:

| corner | unit current before (uA) | now (uA) | startup_branch_pct now |
|---|---|---|---|
| tt | 0.2500 | 0.2500 | 0.0005 |
| ss_cold | 0.1757 | 0.1751 | 0.0006 |
| ff_hot | 0.3683 | 0.3695 | 0.0036 |

The start-up row on the extraction, from `signoff run signoff/sar_bias.toml`, reads 10.45, 12.28
and 10.15 us at tt, ss_cold and ff_hot (before 10.45, 12.26 and 10.15 us), and the planted
start-up fault still reads 150 us at every corner.

Ladder, schematic, `signoff sim benches/characterisation.toml threshold --corner tt,ss_cold,ff_hot -j 2`:

| figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| step_mv | 0.7994 | 0.7998 | 0.8009 | 0.8019 | 0.7966 | 0.7959 |
| ladder_ua | 0.5450 | 0.5437 | 0.4954 | 0.4954 | 0.5991 | 0.5964 |
| settle_us | 10.8 | 10.0 | 14.3 | 13.2 | 8.6 | 8.0 |
| kick_uv | 19.3 | 18.3 | 14.6 | 14.0 | 32.4 | 30.9 |
| leak_shift_uv | 0.0007 | 0.0007 | 0.0006 | 0.0006 | 0.139 | 0.139 |
| vth_32 (V) | 0.59973 | 0.59973 | 0.59975 | 0.59975 | 0.59973 | 0.59973 |

VTH settles about 8% sooner, which fits the halved area, and so capacitance, of the resistors
over the substrate. At the crossing ss, -40 C, 1.62 V with low resistors the ladder draws
0.661 uA (0.662 uA before, `signoff sim benches/crossings.toml threshold --corner
ss_cold_passives_low`).

Trim step of the drawn ladder on its extraction, from `signoff run signoff/sar_threshold.toml`:

| corner | step at 27 C before (mV) | now (mV) | drift before | drift now |
|---|---|---|---|---|
| tt | 0.7994 | 0.7998 | 0.60% | 0.82% |
| ss_cold | 0.7985 | 0.7986 | 0.59% | 0.81% |
| ff_hot | 0.8015 | 0.8027 | 0.61% | 0.84% |

The drift grows because the heads are now 15% of a fine unit instead of 11%, while they stay under
0.2% of a coarse segment. It stays under the 1% that SAR ADC architecture, Blocks, gives the
ladder, and far under the 7% limit.

The converter's trim_step row reads trip points through the comparator, with the ladder, comparator
and bias as schematics and the drawn core's extraction (`signoff sim signoff/sar_adc.toml trim_step
--corner tt,ss_cold,ff_hot -j 2`):

| corner | step at 27 C before (mV) | now (mV) | drift before | drift now |
|---|---|---|---|---|
| tt | 0.7994 | 0.8000 | 0.60% | 0.83% |
| ss_cold | 0.7991 | 0.7987 | 0.60% | 0.79% |
| ff_hot | 0.8016 | 0.8029 | 0.63% | 0.87% |
