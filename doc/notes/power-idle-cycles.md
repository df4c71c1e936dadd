# Power: idle cycles without the time-step guard

## What was seen

The power bench used to simulate each 100 us frame whole, with the time-step guard on the first
16 rising CLK edges only. A scratch copy of the tt frame at 0.3 V, with the energy from VDD and
VREF integrated over every 1 us clock cycle, showed that the idle cycles after the guard ends do
not repeat. Cycles 16 to 30 us read 4.64 pJ each, but from 31 us on they alternate between
4.64 pJ and 4.12 pJ, so single cycles differ by 11% although the converter does the same thing in
each of them. The two guarded idle cycles after the conversion (13 to 15 us) read 4.34 and
4.32 pJ. The whole frame gave 4.85 uW.

## Cause

The integral of the supply current over a cycle is taken mostly in the charge that the clock
tree and the flip-flops draw at the CLK edges. Without the guard, ngspice steps through those
edges in steps of a few hundred ps that land differently from cycle to cycle, so the charge of
each edge is integrated with a different error. It is a numerical error of the bench, and it
made the whole-frame figure depend on where the steps happened to fall in 84 idle cycles.

## Fix

The guard of the power bench now covers the first 22 rising CLK edges of each frame, and the run
stops at 22 us. The energy from 2 to 18 us holds the conversion. The four idle cycles from 18 to
22 us are integrated one by one, the run fails if any of them differs from their mean by more
than 1%, and the 84 us from 18 us to the end of the frame count as 21 times those four cycles.
In the first run of the new bench at tt (`signoff sim signoff/sar_adc.toml power --corner tt`,
schematic with the drawn core's extraction) and in the CI run on commit 89ba7d5, the four cycles
agreed within 0.007%, and the idle power was 4.30 uW in each of the three frames. The power figure fell from 4.84 uW (mean of three
whole frames, CI run on commit 03fe888) to 4.64 uW, because every idle cycle is now integrated
with the guard's short steps. Three frames side by side took 700 s of CPU at tt against 932 s for the whole frames.

## How it was shown

The scratch copy of the frame (not kept) printed `meas tran ... integ` of the total supply power
over each microsecond from 10 to 40 us and at 50, 70, 90 and 100 us. The new bench prints
`idle_cycle_spread_pct` and `idle_uw` for each frame in its run folder.
