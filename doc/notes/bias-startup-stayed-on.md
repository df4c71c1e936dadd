# Bias start-up that stayed on

## What was seen

The first start-up of sar_bias drew a large share of the reference current in the live state. The startup bench printed startup_branch_pct = 12.3 at tt, 1.46 at ss_cold and 29.3 at ff_hot, against the 2% that SAR ADC architecture, Blocks allows. The bias took 0.531 uA at tt and 0.847 uA at ff_hot, of which 31 nA and 108 nA were the start-up (startup_branch_pct times the reference current). The figures are from the schematic, with `signoff sim signoff/sar_adc.toml startup --corner tt` (and ss_cold, ff_hot) on the netlist of commit 526bd6f.

## Cause

The start-up was a stack of three pfet_01v8 (W=0.42 L=20) from VDD to a sense node, with their gates on vbn, and a copy of XMN1 that pulled the sense node low once the loop ran. The stack was meant to fade as vbn rose, but vbn only reaches 0.46 to 0.60 V in the live state, so the stack still had 1.0 to 1.5 V of Vsg and stayed in strong inversion. Only its 60 um of channel limited the current, and nothing in the circuit could cut it. Its current followed the PMOS threshold and mobility, so it rose from 2.6 nA at ss_cold to 108 nA at ff_hot while the reference only doubled.

## Fix

The start-up now has no DC path in the live state. A copy of XMP2 (XSS) charges a 200 fF node, and a PMOS (XSI) whose gate is on that node injects current into vbn while the node is low. Once the loop runs, XSS holds the node at VDD and XSI is off. startup_branch_pct is now 0.0005 at tt, 0.0006 at ss_cold and 0.0035 at ff_hot, all of it leakage, and the bias takes 0.501 uA at tt and 0.738 uA at ff_hot. The design, its figures at the crossings and the runs are in doc/notes/bias-startup.md.
