# convert_tt ran out of time in CI, and CI took over 30 minutes

## What was seen
The first CI run with the model bench (2026-12-25, started 13:20) ended in SIGNOFF FAIL after 57.5 minutes. The conversion_typical row had no value: convert_tt, one ngspice run of all eight inputs with the synthesised logic as transistors, had not finished after signoff's 30 minutes per run. Every other row was met, and the three faults were caught, but the faults alone took 19 minutes.

## Cause
The deck converts eight inputs in 128 us of transient with reltol 1e-4, which the stored offset of the comparator needs, and with the step held to 100 ps after every decision and 50 ps after every clock edge. With the logic as about 1,000 transistors (74 cells) that is about 30 minutes of CPU. On the loaded machine it ran at about 60% of a core, so it could not finish in 30 minutes. Power, the same netlist over 300 us, took 18 minutes and was started late, because signoff hands out the runs in the order of the specification's rows and the 60 runs of the offset row come first. The model bench's eight transistor conversions took up to 9 minutes a corner, and the model fault ran them again, two corners at a time, after everything else.

## Fix
The eight inputs of convert_tt, convert and the model bench now run as four decks of two frames each, side by side, each one ngspice thread in a folder of its own (`sarbench/adc.py`). A pair took 7 minutes of CPU at tt, and the codes are the same as in the single run (2, 37, 73, 110, 145, 182, 218 and 253 at tt with the synthesised logic). Power runs three one-frame conversions of 0.3, 0.6 and 0.9 V side by side and prints their mean, 4.84 uW at tt against 4.89 uW from one run of three frames of 0.3 V. The model bench runs its block simulations side by side, which took it to 2.3 minutes at tt. The trim benches search narrower windows (the trip after trim within 4 mV at 40 uV, the trip before trim within 4 mV at 200 uV, the trim step's trips within 4 mV at 20 uV), which cut a trim run from about 27 to 24 decisions. The offset row on 20 samples at ff_hot gave 0.0967 LSB at worst against 0.095 LSB before.

## CI time

The fix made CI green, but not fast enough. Eleven CI runs on a clean clone were made on 2026-12-25:

| run | what changed | wall time | user CPU | verdict |
|---|---|---|---|---|
| 1 | model bench added, convert_tt as one run | 57.5 min | 229 min | FAIL, convert_tt timed out |
| 2 | the splits and narrower windows above | 36.1 min | 247 min | PASS, both configurations |
| 3 | power as six half-frame runs, the trim step's temperatures side by side, the core's sign-off beside the converter's | 41.0 min | 297 min | PASS, both configurations |
| 4 | the changes of run 3 taken back | 36.7 min | 256 min | PASS, both configurations |
| 5 | convert and convert_tt print through one function, no change to any simulation | 35.2 min | 243 min | PASS, both configurations |
| 6 | fewer decisions in the trip searches, convert in one thread, the model in three | 34.0 min | 211 min | PASS, both configurations |
| 7 | power from four guarded idle cycles, convert_tt frames of 12 us, the model in four threads | 28.2 min | 195 min | PASS, both configurations |
| 8 | documents only | 31.7 min | 208 min | PASS, both configurations |
| 9 | the model in five threads at a lower priority | 29.3 min | 203 min | PASS, both configurations |
| 10 | documents only | 27.2 min | 191 min | PASS, both configurations |
| 11 | one constant shared between the trim benches, no change to any simulation | 23.4 min | 170 min | PASS, both configurations |

Run 3 was slower than run 2, because more processes than cores ran at once and each did less
work per second. On this machine eight copies of the test-mode decision deck run at once take
1.35 times the CPU of one alone, and sixteen take twice as much, so a bench's threads beyond the
cores it was given cost CPU, not only wall time. The large decks with the logic as transistors
suffer most: convert took 270 s alone at tt and about 520 s in CI.

Run 6 cut the simulation that the benches ask for, without changing what they measure:
- A bisection decides the ends of its window only when it closes on one of them (`trip_point` in
  `sarbench/trim.py`), and every trip is searched first in a narrow window where it is expected,
  with the wide window as a retry.
- The trim bench reuses its trim session at typical, and at a trim code of 32 the trip before the
  trim is the one after it. A trim run fell from 24 decisions to 11 to 14.
- The trim step searches -40 and 125 C near its trips at 27 C, 38 decisions a corner instead of 66.
- convert runs its four pairs in one thread, and the model shares three threads between its block
  simulations and its conversions.

The offset row on 20 samples at ff_hot read 0.0981 LSB at worst against 0.0967 LSB, on the new
grid of trip inputs. Run 6 ended after 34.0 minutes, because power now started at 17 minutes and
ran alone for the last 8 minutes of the sign-off, and the model fault, run two corners at a time,
took 5.6 minutes with three threads a corner.

Run 7 took the rest:
- Power simulates each frame to 22 us and counts its last 84 us as 21 times four guarded idle
  cycles (design note "Power: idle cycles without the time-step guard"), which also removes the
  numerical scatter of the unguarded idle cycles. The figure moved from 4.84 to 4.64 uW.
- convert_tt.sp converts one input every 12 us instead of 16 us (START 1 us into each frame), so
  a pair of frames is 25 us of transient instead of 32 us. The codes and a at tt are the same
  (2, 37, 73, 110, 145, 182, 218 and 253, a = 0.97756), and convert at ff_hot and the model at
  ss_cold gave the same codes and SNDR as in run 5.
- The model bench shares four threads, with its longest block simulation first. The model fault
  took 3.9 minutes.

The sign-off of sar_adc took 23.7 minutes in run 7, and the whole of `.ci/run` 28.2 minutes. The
first 14 minutes are the trim runs beside convert_tt and convert. After that power, the three
model runs, the trim step and the flow run at once, with more threads than cores.

Run 8 made the same simulations as run 7 and took 31.7 minutes. Every run in it was slower (convert
took 650 to 680 s against 520 to 550 s), so the machine itself ran slower, and the 30 minutes
were missed by the spread between runs. Power was again the last run, 9 minutes after it started,
because the model runs beside it took most of the cores. In run 9 the model bench runs its
simulations at a lower priority (niceness 10) in five threads, so that power's three runs take the
cores first. Power then ended 5 minutes after it started and the models 2 minutes after it. Run 9
gave the same figures as run 7 and took 29.3 minutes, with convert at 585 s. The faults took
4.5 minutes, because signoff runs the model fault's three corners two at a time.

Run 10, on the documents that followed, took 27.2 minutes, and run 11, on the same simulations,
23.4 minutes. CI therefore meets the 30 minutes in runs 7, 9, 10 and 11, and the spread between
runs of the same simulations on this machine, 23 to 32 minutes, is larger than the margin. The
largest items left are convert_tt (27 minutes of CPU on an idle machine with 16 us frames, and
11% fewer time points with 12 us frames), the 60 trim runs,
and the model bench, whose three runs are also made again by the model fault.

Since then the comparator, ladder and bias are drawn and signed in the converter as their
extractions, and CI signs five configurations, with the converter's simulations two at a time
(SARBENCH_THREADS=1 and `signoff run -j 2`). The run on a clean clone of commit 8132bab
(2026-12-26, with an empty HOME) gave SIGNOFF PASS for all five and took 118.7 minutes of wall
time and 229.7 CPU-minutes, user and system, as measured by GNU time around `.ci/run`. The
converter's spec group took 105.3 minutes and its faults 12.0 minutes. That is above the budget
of 150 CPU-minutes and within 1.3 minutes of the 120 minutes that a CI run is given, so the
CI time stands in the pending list again.

## How it was shown

`signoff sim signoff/sar_adc.toml convert_tt --corner tt`, `... power --corner tt`, `... model --corner tt`, `... trim --corner ff_hot` (20 samples) and `... trim_step --corner ss_cold`, each with its own `--out`, on the schematic of comparator, bias, ladder and logic with the drawn core's extraction, and the CI run on a clean clone that followed. For runs 6 and 7: `signoff sim` of trim at tt and ff_hot (20 samples each), trim_step, model, convert and power at tt, convert_tt at tt, convert at ff_hot and model at ss_cold, then the CI runs on commits cf9f136 and 89ba7d5. For runs 8 to 11: the CI runs on commits 38ef41e, eb40f49, 1833d0b and 46629ee, and `signoff sim` of the model at tt before run 9. The scaling of the decision deck was measured with 1, 8 and 16 copies of one tt sample's deck run at once.

## The landing CI on two cores

The CI run that followed on the landing machine, which has two cores, was stopped at its limit of
120 minutes: the converter's spec group alone took 6815 s there, and its faults had not finished.

Three causes were found by profiling single decks with `rusage` and perf:
- ngspice expands the kit's transistors in a time that grows with the square of their number,
  because each instance carries its own copy of the device's model bins. The decision deck (about
  430 transistors) takes 5 to 7 s to load, and a deck with the logic as transistors (about 1,350)
  60 to 75 s. Every test-mode session and every separate run pays this once.
- At a decision the time step is held near 100 ps for 12 ns, and the 430 analog transistors are
  evaluated at every iteration, most of them static (the ladder's trim switches and decoder).
- The trim search took six decisions on every part, although 57 of the 60 samples trimmed to code
  32 or 33.

The changes:
- The transient decks of the converter's benches run with `.option bypass=1 klu` (device bypass
  and the KLU solver). In `signoff sim` runs at tt, seven benches at once on this machine, their
  CPU time fell by 26% (hold) to 46% (trim step); convert took 461 s against 846 s and power 514 s
  against 905 s.
  The noise deck keeps the sparse solver, which KLU breaks.
- The production trim search starts at TRIM = 32 and moves away by 1, 2, 4, ... codes until DEC
  changes, then bisects the last move. It gives the binary search's code for every place of the
  trip, in two decisions for codes 31 and 32 and four for 33. A trim run at ss_cold took 7
  decisions instead of 11.
- The offset bench keeps one test-mode session and moves it from 1.8 V and 27 C to the corner's
  supply and temperature by `alter` and `option temp`, and the trim step bench moves one session
  through its three temperatures. Trims and trips at ss_cold and ff_hot (two samples each) and
  the trim steps at ss_cold and ff_hot were exactly the same as with a session of their own.
- convert_tt and convert run the eight inputs as two runs of four frames instead of four runs of
  two, which saves two expansions of the gate-level netlist in convert_tt.

What the solver options changed: the trips of the trim step bench moved by up to 0.12 mV (ss, 125
C), and by up to 0.08 mV with KLU alone. The offsets after trim moved by up to 0.8 mV on two
samples at ss_cold, where the earlier deck was itself up to 0.88 mV from a run at reltol 1e-5 and
the new one within 0.12 mV (design note "Trip points at reltol 1e-4"). Residues of the
conversions moved by at most 0.003 LSB with the same codes, and the DNL at the carries by 0.002
LSB. Power at tt read 4.87 uW against 5.00 uW, because the frame at 0.6 V, whose first decision
starts from a balance within the offset, read 4.85 uW against 5.28 uW. The other two frames agree
within 0.01 uW. How long a latch takes to leave a near balance is decided by numerical error in
both runs, since ngspice transients carry no device noise, so that frame's figure is not a
property of the design to better than about 10%.

The run of `.ci/run` on a clean clone of commit be2f743 (2026-12-26, with an empty HOME, on the
machine with 8 cores, the converter's sign-off two simulations at a time) gave SIGNOFF PASS for
all five configurations in 54.8 minutes of wall time and 104.3 CPU-minutes (GNU time, user and
system), against 118.7 minutes and 229.7 CPU-minutes on commit 8132bab. The converter's spec
group took 44.1 minutes and its faults 9.4. convert_tt ended after 14.3 minutes (31 before),
convert after 15.5 (36), the 60 trim runs took 12.8 minutes (40) and the dnl runs 4.7 (9). CI is
within its budget of 150 CPU-minutes and the 120 minutes that a run is given, but not within the
30 minutes that the specification aims at, so the CI time stays in the pending list. A machine
with two cores was not measured.

These figures come from `signoff sim` runs of single benches in scratch worktrees with
SARBENCH_THREADS=1 (logs under /tmp, not kept), from rusage and perf on copies of the decks that
those runs wrote, from a full `signoff run -j 6 signoff/sar_adc.toml` on a clean clone of commit
41dbd94 (SIGNOFF PASS, 21.9 minutes, 118.9 CPU-minutes) and from the CI run on be2f743.
