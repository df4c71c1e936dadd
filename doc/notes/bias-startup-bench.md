# Startup bench: two simulator traps

Both traps were met while benches/startup.sp was being written, with the bias and a stand-in preamp (the real one was not yet written) listed in a scratch configuration, and both made a working bias look wrong or a dead one look alive.

## The nodeset started the transient

The live reference is an op with .nodeset on VBP, vbn and the start-up node (`sense` in the first start-up, `started` now). In the first version of the bench the uic transient also started from those nodeset values (VBP at 0.62 V and vbn at 0.5 V at t = 0 at ss_cold) instead of 0 V, so it measured a loop that was already running. The waveform written by a scratch copy of the bench, run with `--corner ss_cold`, showed it. An .ic of 0 V on the same three nodes now overrides the nodeset for the transient, and the op still uses the nodeset.

## Trapezoidal ringing on the supply current

With the 1 pF on VBP in place, the bench reported settle_us = 150 and final_error_pct = 4.7 at ss_cold for a bias that had settled. Every node voltage matched the op to 1e-5 V, but i(vsup) alternated between 1.281 and 1.166 uA from one time step to the next, around the op value of 1.224 uA. That is the ringing of trapezoidal integration on a capacitor current. The command was `signoff sim` of the startup bench at `--corner ss_cold`. The bench now sets `.option method=gear`, and final_error_pct is below 0.002 at all three corners.
