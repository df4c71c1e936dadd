# Gate-level benches: conversions of the wrong length

## What was seen

The first runs of convert_tt and power, the two benches that simulate the synthesised
sky130_fd_sc_hd netlist as transistors, both failed their own checks at tt. In convert_tt the
second conversion was still running at 13.5 us into its frame, and in power the third START
gave no conversion. A 32 us run of the convert_tt deck with DONE, SAMPLE and CMPCLK written out
showed the first conversion ending after six decisions and the second after ten. The same RTL
through d_cosim, and the mapped netlist in Icarus with the kit's Verilog models, convert with
exactly eight decisions.

A 12 us run with the trial register and the guard flip-flop written out showed the fault at the
accepting edge. The trial register went from 10000000 to 01000000 at that edge, as if a
decision had already been taken, and every later step then moved the marker by the wrong amount.
CMPCLK also gave a short pulse at that edge, although the logic holds it low while CLK is high.

## Cause

ngspice took steps of 200 to 400 ps through the rising CLK edge, which has a 2 ns ramp. Only the
latch decisions after CMPCLK rises had a time-step guard. With such steps the new state of the
guard flip-flop reached the D inputs of the trial flip-flops within the same edge, so the
integration broke the flip-flops' hold behaviour. It is a simulation fault, not a hold violation
of the netlist: the same netlist with short steps converts correctly.

## Fix

`scripts/gen_guard.py` now also puts corners every 50 ps from 0.6 to 2.6 ns after each rising
CLK edge into the guard source of the gate-level benches (every edge of the 16 us frame of
convert_tt, and the first 16 edges of each 100 us frame of power, which cover the START, the
conversion and the rise of DONE). With that guard, and also with 100 ps corners from 0.5 to
3 ns, the 12 us run stepped the trial register through 10000000, 01000000, 00100000, ... as the
RTL does, and CMPCLK rose exactly once per decision. The guard costs about 40% more time points
in that run.

## How it was shown

Scratch copies of the convert_tt deck that signoff had written for the tt corner, shortened to
12 us and with `wrdata` of the logic nets, were run with ngspice in batch mode with and without
the extra corners. They are not kept.

## Later

The frame of convert_tt is now 12 us, and its guard covers all 12 rising CLK edges of it. The power
bench's guard covers the first 22 edges of each frame, through the four idle cycles that the bench
integrates (design note "Power: idle cycles without the time-step guard").
