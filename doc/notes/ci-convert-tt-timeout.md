# convert_tt ran out of time in CI, and CI stays above 30 minutes

## What was seen
The first CI run with the model bench (2026-12-25, started 13:20) ended in SIGNOFF FAIL after 57.5 minutes. The conversion_typical row had no value: convert_tt, one ngspice run of all eight inputs with the synthesised logic as transistors, had not finished after signoff's 30 minutes per run. Every other row was met, and the three faults were caught, but the faults alone took 19 minutes.

## Cause
The deck converts eight inputs in 128 us of transient with reltol 1e-4, which the stored offset of the comparator needs, and with the step held to 100 ps after every decision and 50 ps after every clock edge. With the logic as about 1,000 transistors (74 cells) that is about 30 minutes of CPU. On the loaded machine it ran at about 60% of a core, so it could not finish in 30 minutes. Power, the same netlist over 300 us, took 18 minutes and was started late, because signoff hands out the runs in the order of the specification's rows and the 60 runs of the offset row come first. The model bench's eight transistor conversions took up to 9 minutes a corner, and the model fault ran them again, two corners at a time, after everything else.

## Fix
The eight inputs of convert_tt, convert and the model bench now run as four decks of two frames each, side by side, each one ngspice thread in a folder of its own (`sarbench/adc.py`). A pair took 7 minutes of CPU at tt, and the codes are the same as in the single run (2, 37, 73, 110, 145, 182, 218 and 253 at tt with the synthesised logic). Power runs three one-frame conversions of 0.3, 0.6 and 0.9 V side by side and prints their mean, 4.84 uW at tt against 4.89 uW from one run of three frames of 0.3 V. The model bench runs its block simulations side by side, which took it to 2.3 minutes at tt. The trim benches search narrower windows (the trip after trim within 4 mV at 40 uV, the trip before trim within 4 mV at 200 uV, the trim step's trips within 4 mV at 20 uV), which cut a trim run from about 27 to 24 decisions. The offset row on 20 samples at ff_hot gave 0.0967 LSB at worst against 0.095 LSB before.

## CI time, still open
The fix made CI green, but not fast enough. Three CI runs on a clean clone were made on 2026-12-25:

| run | what changed | wall time | user CPU | verdict |
|---|---|---|---|---|
| 1 | model bench added, convert_tt as one run | 57.5 min | 229 min | FAIL, convert_tt timed out |
| 2 | the splits and narrower windows above | 36.1 min | 247 min | PASS, both configurations |
| 3 | power as six half-frame runs, the trim step's temperatures side by side, the core's sign-off beside the converter's | 41.0 min | 297 min | PASS, both configurations |
| 4 | the changes of run 3 taken back | 36.7 min | 256 min | PASS, both configurations |
| 5 | convert and convert_tt print through one function, no change to any simulation | 35.2 min | 243 min | PASS, both configurations |

Run 3 was slower than run 2, because more processes than cores ran at once and each did less work per second. Its changes were taken back, and run 4 confirmed the state of run 2. The wall time is set by the CPU that the simulations need. About 250 CPU minutes on 8 cores cannot finish in less than 31 minutes, and the faults then take about 5 more. The 60 runs of the offset row are about 40% of it, the trim step and the converter runs with the logic as transistors most of the rest. Reaching 30 minutes needs about a quarter less simulation, most of it in the trim search's decisions. This stands in the pending list.

## How it was shown
`signoff sim signoff/sar_adc.toml convert_tt --corner tt`, `... power --corner tt`, `... model --corner tt`, `... trim --corner ff_hot` (20 samples) and `... trim_step --corner ss_cold`, each with its own `--out`, on the schematic of comparator, bias, ladder and logic with the drawn core's extraction, and the CI run on a clean clone that followed.
