# Trip points at reltol 1e-4

## What was seen

The decision deck was moved to device bypass and the KLU solver to save CPU time (design note
"convert_tt ran out of time in CI, and CI took over 30 minutes"). The offset row's trips after
trim then moved by up to 0.6 mV on some mismatch samples at ss_cold, far more than the 40 uV
resolution of the search. Sample 18 went from +0.54 mV to -0.26 mV.

To see which figure was right, the offset bench was run on the same 20 samples at ss_cold with
three settings of the decision deck, all with the same trim search and session:

| setting of the decision deck | largest difference from reltol 1e-5 | mean difference | worst offset |
|---|---|---|---|
| sparse solver, reltol 1e-4 (before) | 0.88 mV (sample 18) | 0.15 mV | 0.54 mV |
| KLU, reltol 1e-4 | 0.80 mV (sample 18) | 0.15 mV | 0.46 mV |
| bypass and KLU, reltol 1e-4 (now) | 0.12 mV | 0.07 mV | 0.46 mV |
| sparse solver, reltol 1e-5 (reference) | | | 0.46 mV |

## Cause

The trip of a whole decision, sampler to latch, depends on the preamp's stored offset, which sits
on floating capacitors through long time steps between the hold and the first decision. At
reltol 1e-4 those steps leave an error that differs from sample to sample and from solver to
solver, and on two of the 20 samples it was 0.7 to 0.9 mV at the input with the sparse solver.
The reason why bypass lands closer to the tighter tolerance was not traced.

## Fix

The decision deck keeps reltol 1e-4 with bypass and KLU, which came within 0.12 mV of reltol 1e-5
on every sample. The reference run took 2.75 times the CPU time of the deck now used (1408 s
against 512 s for the 20 samples), which CI cannot afford. The offset row is met by a wide margin
either way: the worst offset after trim was 0.46 mV (0.10 LSB) against 0.5 LSB, and the stretch
limit of 0.25 LSB is 1.17 mV.

## Not done

reltol 1e-6 was not run, so the reference itself is not shown to have converged. The comparison
was made at ss_cold only. The figures of the README and datasheet that come from commit eb40f49
were made with the sparse solver at reltol 1e-4.

## How it was shown

`signoff sim signoff/sar_adc.toml trim --corner ss_cold --samples 20 -j 3` with SARBENCH_THREADS=1
in three worktrees: commit 41dbd94 (bypass and KLU), the same commit with reltol 1e-5 and the
sparse solver in the decision deck, and commit c3f6173 with KLU alone added to the decision deck
(the earlier trim search and two sessions, which gave the same trims and trips as the present
ones in the checks of the other design note). The row "before" is the trim bench of the CI run
on commit 8132bab.
