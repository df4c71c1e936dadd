# Latch leakage at ff_hot

## What was seen
With every latch device at L = 0.15 um the latch drew 0.61 uW at ff_hot at 1 MHz, against 0.10 uW at tt. An operating point in the reset state at ff_hot showed 206 nA from VDD. The PMOS of the output inverter (W = 0.84 um) leaked 145 nA, the tail PMOS 30 nA and the two pull-ups of the set-reset gate that drives a low output 15 nA each.

## Cause
Minimum-length pfet_01v8 leaks strongly at 125 C on the ff models. Every static gate of the latch has one PMOS off with the full supply across it.

## Fix
The clock inverter, the tail, the NAND latch and the output inverter now use L = 0.35 um. The StrongARM core, the reset switches and the isolation inverters stay at L = 0.15 um, because they set the speed and the switched capacitance. The latch now draws 0.194 uW at ff_hot and 0.093 uW at tt, and the decision time at tt went from 1.2 ns to 1.85 ns.

## How it was shown
The figures are from the schematic. The powers come from `benches/comparator.sp` (latch_uw) with `signoff sim build/dev/comparator/x.toml comparator --corner ff_hot`. The device currents come from a scratch operating-point deck under build/dev/comparator/ (leak.sp, run with `--schematic`), which is not kept.
