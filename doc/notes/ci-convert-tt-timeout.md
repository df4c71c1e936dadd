# convert_tt ran out of time in CI

## What was seen
The first CI run with the model bench (2026-12-25, started 13:20) ended in SIGNOFF FAIL after 57.5 minutes. The conversion_typical row had no value: convert_tt, one ngspice run of all eight inputs with the synthesised logic as transistors, had not finished after signoff's 30 minutes per run. Every other row was met, and the three faults were caught, but the faults alone took 19 minutes.

## Cause
The deck converts eight inputs in 128 us of transient with reltol 1e-4, which the stored offset of the comparator needs, and with 50 ps steps around every decision and clock edge. With the logic as about 1,500 transistors that is about 30 minutes of CPU. On the loaded machine it ran at about 60% of a core, so it could not finish in 30 minutes. Power, the same netlist over 300 us, took 18 minutes and was started late, because signoff hands out the runs in the order of the specification's rows and the 60 runs of the offset row come first. The model bench's eight transistor conversions took up to 9 minutes a corner, and the model fault ran them again, two corners at a time, after everything else.

## Fix
The eight inputs of convert_tt, convert and the model bench now run as four decks of two frames each, side by side, each one ngspice thread in a folder of its own (`sarbench/adc.py`). A pair took 7 minutes of CPU at tt, and the codes are the same as in the single run (2, 37, 73, 110, 145, 182, 218 and 253 at tt with the synthesised logic). Power runs three frames of 0.3, 0.6 and 0.9 V, each as two runs of half a frame (the half with the START and the conversion, and a half that only tracks), six runs side by side, and prints the mean. It gave 4.81 uW at tt, against 4.84 uW from three whole one-frame runs and 4.89 uW from one run of three frames of 0.3 V. A second CI run (36 minutes, SIGNOFF PASS for both configurations) still ended with power alone for its last 11 minutes, which the halves cut to about 6, and the trim step's three temperatures now run side by side as well. The model bench runs its block simulations side by side, which took it to 2.3 minutes at tt. The trim benches search narrower windows (the trip after trim within 4 mV at 40 uV, the trip before trim within 4 mV at 200 uV, the trim step's trips within 4 mV at 20 uV), which cut a trim run from about 27 to 24 decisions. The offset row on 20 samples at ff_hot gave 0.0967 LSB at worst against 0.095 LSB before.

## How it was shown
`signoff sim signoff/sar_adc.toml convert_tt --corner tt`, `... power --corner tt`, `... model --corner tt`, `... trim --corner ff_hot` (20 samples) and `... trim_step --corner ss_cold`, each with its own `--out`, on the schematic of comparator, bias, ladder and logic with the drawn core's extraction, and the CI run on a clean clone that followed.
