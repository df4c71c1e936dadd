# Preamp gain fell short with the first two loads

## What was seen
The first preamp had the LVT pair (W = 11.5 um, L = 0.35 um) on diode-connected nfet_01v8 loads (four W = 1, L = 1 units a side) with three cross-coupled units a side to cancel part of the diode conductance. The 4:3 ratio should give a gain near 7. A DC sweep of INP with INN at 0.6 V gave an incremental gain of 3.4 at 0.6 V and 12.7 at 0.65 V at tt. With the pair's body moved to VDD it was 4.0 (tt), 4.3 (ss_cold) and 3.6 (ff_hot) at 0.6 V, still rising to 10 to 18 at the edge of the linear range.

The second preamp replaced those loads by four nfet_01v8 of W = 0.42 um and L = 16 um in series a side, gates on VDD. It gave 6.8 (tt), 9.3 (ss_cold) and 4.0 (ff_hot) at 0.6 V, and at ff_hot only 2.3 at 0.55 V.

## Cause
The short pair has little output resistance. The operating point at tt showed gm = 12.6 uS and gds = 1.0 uS at Vsd = 0.43 V, so the pair alone cannot give much more than 12, and about 10 at ff_hot. With the cross-coupled loads the net load conductance (about 2 uS) plus gds left a gain of 3.4. The positive feedback also grows with the signal: in weak inversion the low side collapses as soon as its current falls to 3/4 of the other side's, which gives the expanding gain.

With the resistive loads the gain is set by gm times the load in parallel with the pair's output resistance. At ff_hot the LVT pair needs a Vsg of only 0.14 V, so TAIL sits at 0.74 V. An output common mode of 0.57 V then leaves 0.17 V across the pair, where its output resistance is lowest.

## Fix
We put a gate-grounded cascode between each pair device and its load. The cascode is a pfet_01v8 with W = 0.42 um and L = 0.18 um, with its well tied to its own source. Its source then sits about 0.55 V above ground at ff_hot, which splits the 0.38 V between TAIL and the output roughly evenly between pair and cascode. The loads were shortened to L = 12 um to bring the output common mode down to 0.34 to 0.40 V. The gain at 0.6 V is now 6.19 (tt), 7.53 (ss_cold) and 5.66 (ff_hot).

Two other variants were tried and dropped. An LVT cascode with its body on VDD left the cascode with under 0.1 V at ff_hot, and the gain stayed below 5. Load gates on TAIL instead of VDD gave several operating points and gains from 0.01 to 8, because TAIL itself moves with the load current.

## How it was shown
All figures are from the schematic, with `signoff sim build/dev/comparator/x.toml BENCH --corner CORNER` on scratch decks under build/dev/comparator/ (dc.sp for the first preamp, tri.sp and casc_c.sp for the load sweeps), which are not kept. The final figures come from `benches/comparator.sp` (see the characterisation note).

The NMOS loads were later replaced by res_high_po segments of the bias resistor's unit, because at 125 C and 1.62 V their resistance rose with the output voltage and with the bias current until the outputs stuck near the supply (see "Preamp outputs stuck high when hot at low supply").
