# RTL view: the logic did not load from a path with capitals

## What was seen

A clone of the project under a path with capital letters stopped at the first conversion of the
convert bench, with DONE low during the conversion and still low after it (DONE 0 during it,
0 after it). The logic had never run. A deck with the logic alone, run by hand from /tmp/CapTest,
printed `/tmp/captest/logic.vvp: Unable to open input file.` and two warnings that the
co-simulator had 0 of the 13 inputs and 20 outputs, and then finished the transient with every
output stuck low. ngspice returns no error for this. Of 32 runs of the same deck with the logic
file missing, 11 hung at the start of the transient until the time-out.

## Cause

ngspice lowercases the netlist, the path in the sim_args list of d_cosim included. Lines of a
.control block keep their case, but lines with the `pre_` prefix do not.

The deck benches that signoff runs (dnl) were not affected, because signoff points sim_args at a
link of its own in the run folder. The command bench convert runs its decks through
sarbench.spice, which only replaced `$ROOT` by the absolute path.

## Fix

`link_cosim` in sarbench/spice.py now points every absolute path in a sim_args list at a link
with a lowercase name in the run folder, for both Simulator and Session. A sim_args file that is
missing fails before ngspice starts, to avoid the hang. The log check also fails a run that prints
Icarus' `Unable to open` or the co-simulator's mismatched counts.

The logic part of the RTL view moved from benches/sar_adc_rtl.spice into its own subcircuit,
sar_logic_rtl in benches/sar_logic_rtl.spice, so that tests/test_cosim.py can run it alone. That
test converts once with the logic alone under a path with capitals and checks the code and the
DONE edges.
