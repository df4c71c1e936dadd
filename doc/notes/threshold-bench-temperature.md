# Ladder trim_step bench: temperature loop in ngspice

## What was seen

The first version of `benches/trim_step_ladder.sp` looped over the three temperatures with
`foreach temp -40 27 125` and `option temp = $temp`, and kept VDD's level in a vector made by `let`
before the loop. `signoff sim signoff/sar_threshold.toml trim_step --corner tt --schematic` voided
the run with "bad type given for option temp" and "no such vector vhigh".

## Cause

ngspice takes a control variable named temp as the simulator option itself, so the loop variable
set the temperature as a string and the `option` line then failed on it. Each `op` opens a new
plot, and a vector made with `let` in an earlier plot is not found in a later one.

## Fix

The loop variable is `celsius`, and values that must outlive an `op` are carried as control
variables (`set high = "$&level"`). A scratch copy of the deck at tt with `option temp = 125`
gave VTH = 0.574334 V at TRIM = 0 and 0.624393 V at TRIM = 63, the same as a run whose header
sets `.temp 125`.

## Shown by

`signoff run signoff/sar_threshold.toml`: the bench prints step_mv at -40, 27 and 125 C and
drift_pct at every corner, and both rows are met.
