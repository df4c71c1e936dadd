# Comparator with output offset storage

The comparator decides whether TOP, the top plate of the capacitor DAC, is above or below VTH, the threshold from the trim ladder. It is two blocks: sar_preamp, a cascoded preamplifier that stores its own offset while the converter tracks, and sar_latch, a double-tail latch with a set-reset latch behind it. DEC is 1 when TOP is above VTH.

## How it works

The preamp is a pfet_01v8_lvt pair (W = 8 um, L = 0.5 um) with its well on VDD, fed by a tail of five copies of the bias unit device (1.25 uA at tt). Cascodes of the same size sit on the pair's drains, and each side is loaded by an NMOS whose gate and a res_high_po string of 1.7 MOhm meet at the output common mode `cm`. The NMOS loads set the common mode, while the strings set the differential gain. Since the strings are the bias resistor's own kind, gm R follows a resistor ratio at every corner.

Each preamp output (`dp`, `dn`) drives a latch input (OUTP, OUTN) through a 300 fF MIM storage capacitor. While SAMPLE is high, the preamp's input INP sits on VTH through a long NMOS switch (XSV, L = 1 um), so both pair gates see VTH and the preamp's outputs carry only its own offset. The latch side of each storage capacitor is held at `mid`, 0.4 VDD, made by a string of five equal diode-connected PMOS, each in its own well, with three above the tap and two below. The capacitors therefore charge to the preamp's output offset, and OUTP - OUTN is zero at the end of tracking.

When SAMPLE falls, the preamp's own chain of three delay cells makes S1, S2 and S3 from it, a few ns apart, and these do the following in order:

1. The latch's input pair is biased at once from SAMPLE (EN inside sar_latch), so that its channel charge is already in place when its inputs start to float.
2. With S1 the reset switches open (rst_on falls), and OUTP and OUTN float on the storage capacitors.
3. With S2 the switch XSV opens and INP leaves VTH. Its dummy on the VTH side takes back its channel charge.
4. With S3 the transmission gate between TOP and INP closes (join_on rises), and the pair sees TOP - VTH.

From then on OUTP - OUTN is the gain times (V(TOP) - V(VTH)), with the preamp's offset removed. What remains is the latch's offset divided by that gain, the mismatch of the charge that the reset switches inject, and the pedestal, which the trim takes out at 27 C. When SAMPLE rises the same edges undo this in the reverse order: the join opens, INP returns to VTH, and the reset closes. The break before make between steps 3 and 4 matters most, because an overlap would tie TOP to VTH through both switches and spoil the sample.

The latch decides while CMPCLK is high. Its first stage is an nfet_01v8_lvt pair (W = 5 um, L = 1 um) whose drains DN and DP are precharged to VDD while CMPCLK is low. When CMPCLK rises the precharge lets go, the drains discharge at rates set by OUTP and OUTN, and a cross-coupled second stage (SETA, SETB, with its own tail on CMPCLK) regenerates. Two isolation inverters copy SETA and SETB into a NAND set-reset latch, which holds DEC while CMPCLK is low.

Because the latch inputs float on AC coupling, their common mode is free of the preamp's. A large trial saturates the preamp, and each latch input then moves by the coupled share of the preamp's whole output swing. A saturated preamp moves one latch input down by about its output common mode and the other up by more, so the reset level sits below mid-supply, at 0.4 VDD, to leave both inputs room above and below. The reset switches then stay off and the stored offset survives a conversion or a long test-mode hold. A reset level of VDD/2, the first choice, let the rising input reach 0.13 V above VDD at ss_cold (design note "Latch input above VDD at ss_cold with TOP at a rail"). The excursion runs below show the margin at 0.4 VDD.

| net | block | what it is |
|---|---|---|
| INP | sar_preamp | gate of the pair's TOP side, on VTH while tracking and on TOP while converting |
| S0 to S3 | sar_preamp | SAMPLE buffered, then delayed by one, two and three delay cells |
| rst_on, rst_onb | sar_preamp | reset switch gates, closed while S1 and S3 are both high |
| join_on, join_onb | sar_preamp | TOP-to-INP gate, closed while S1 and S3 are both low |
| dp, dn, cm | sar_preamp | preamp outputs and their common mode |
| mid | sar_preamp | reset level of the latch inputs |
| OUTP, OUTN | sar_afe | latch inputs, the floating sides of the storage capacitors |
| EN | sar_latch | input pair bias, high while SAMPLE is low |
| DN, DP, SETA, SETB | sar_latch | first-stage drains and regeneration nodes |

## Runs

The benches below are plain ngspice decks in benches/, listed in benches/characterisation.toml, a configuration for `signoff sim` that judges no row. The drift is the command bench `sarbench/drift.py`. Each bench was run once on this design, and the tables give what those runs printed. The preamp, latch, bias and threshold ladder are always their schematics. Where the bench holds the whole analog top (sar_afe), the sampler and DAC come from the drawn core's capacitance extraction. Every new deck with a decision in it takes 50 ps steps from CMPCLK rise to 20 ns after it, from build/benches/guard_comparator.spice (`make guard`).

The corners are the specification's: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). "ff_hot at 1.62 V" is ff at 125 C and 1.62 V, run as `--corner ff_hot --at vdd=1.62`.

### Common-mode loop

The NMOS loads and the cascodes take their gates from `cm`, so the preamp's output common mode is held by a feedback loop. Its poles are at `cm` (the strings' 0.85 MOhm against about 0.3 pF of gates) and at the outputs. As first built the loop had 12 to 25 degrees of phase margin and rang at about 6 MHz after every trial (design note "Preamp output common mode rang after every trial"). A series RC from `cm` to VSS, XRDAMP (about 50 kOhm) and XCDAMP (about 1.8 pF, a 30 x 30 um MIM, the largest that the kit's generator draws), makes `cm` resistive above 1.7 MHz, and the loop then crosses over on the outputs' own pole. The differential signal does not see the network, because `cm` is an AC ground for it.

`sarbench/cmloop.py` breaks the schematic at `cm`: the gates of the loads and cascodes move to a node of their own, joined to `cm` through a zero-volt probe source with a current probe beside it, and the loop gain comes from two AC runs by double injection, which keeps the loading on both sides of the break. The comparator holds TOP and VTH at VREF/2, with the real ladder, bias and latch, and runs once tracking (SAMPLE high, the storage capacitors on `mid`) and once converting (SAMPLE low, the latch inputs floating).

| condition | DC loop gain (dB) | crossover tracking, converting (MHz) | phase margin tracking, converting (degrees) | gain margin, least (dB) |
|---|---|---|---|---|
| tt | 39.7 | 1.40, 2.09 | 71.0, 88.4 | 16.7 |
| ss_cold | 39.1 | 1.03, 1.50 | 73.3, 89.1 | 17.5 |
| ff_hot | 39.8 | 1.75, 2.56 | 71.4, 88.0 | 17.2 |
| ff, 125 C, 1.62 V | 39.8 | 1.71, 2.48 | 71.6, 88.0 | 17.4 |
| sf, -40 C, 1.62 V | 39.0 | 1.32, 1.90 | 72.3, 90.3 | 17.3 |
| fs, 125 C, 1.62 V | 40.0 | 1.26, 1.75 | 70.4, 85.6 | 18.3 |
| ss_cold, passives low | 39.3 | 1.70, 2.45 | 74.5, 89.1 | 17.5 |
| ff_hot, passives high | 39.5 | 1.06, 1.59 | 70.8, 87.6 | 16.9 |
| tt, undamped | 39.7 | 4.33, 6.19 | 13.0, 13.2 | 3.1 |
| ss_cold, undamped | 39.1 | 3.44, 4.97 | 22.1, 11.7 | 2.8 |
| ff_hot, undamped | 39.8 | 5.02, 6.86 | 20.2, 25.1 | 5.8 |

The row of the drawn comparator, cm_loop_overshoot, checks the same loop on the extraction, where it cannot be broken. `benches/cmloop.sp` drives VBP from a diode-connected copy of the tail's unit device and steps its current by 10%, so the tail steps by 10% within about 20 ns at every corner. The step first kicks the outputs (a current into their capacitance, about 33 mV) and the loop then brings the common mode back to a level a few mV from where it was. The figure is how far the settling swings past that level, as a share of the kick, which for a two-pole loop is the ratio of successive extrema and equals its step overshoot (about 9% at 60 degrees of phase margin). The undamped schematic swung 74% past it at tt. The drawn comparator's figures come from its sign-off run.

| cmloop, overshoot (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| extracted layout | 0 | 0 | 0.019 |
| schematic | 0 | 0 | 0 |
| schematic, undamped | 74.3 | | |

Commands: `signoff sim benches/characterisation.toml cmloop_ac --corner tt,ss_cold,ff_hot -j 3`, `signoff sim benches/crossings.toml cmloop_ac --corner ss_cold,ff_hot_low_supply,sf_cold,fs_hot,ss_cold_passives_low,ff_hot_passives_high -j 3` and `signoff sim signoff/sar_comparator.toml cmloop --corner tt,ss_cold,ff_hot -j 3 --schematic`, the undamped rows on a scratch copy without XRDAMP and XCDAMP (view: schematic), and `signoff run signoff/sar_comparator.toml` for the extracted layout.

### Phase sequence

`benches/comparator_phases.sp` holds sar_afe with the DAC at code 128 and VIN at 0, 0.6 and 1.2 V through 10 kOhm. SAMPLE falls at 1.5 us, CMPCLK takes one decision at 2 us, and SAMPLE rises at 2.5 us. SAMPLE and CMPCLK come from sources behind 2 kOhm, as from the logic's flip-flops. Times run from SAMPLE crossing VDD/2 at the preamp pin.

A switch gate counts as off once it is within 10% of VDD of its off rail, and as starting to conduct once it has left its off rail by 10% of VDD. Each switch on TOP, VTH or `mid` has its channel between 0 and 1.2 V, so at either level it is at least 0.2 V of gate drive short of conduction. Both levels are conservative. INP has left VTH when S2 (the gate of XSV) is below 0.1 VDD, and has joined TOP when join_on is above 0.1 VDD or join_onb below 0.9 VDD, whichever comes first. The reset is open when rst_on is below 0.1 VDD and rst_onb above 0.9 VDD. When SAMPLE rises, the join is open once both of its gates are within 10% of their off rails, and INP is back on VTH once S2 is above 0.1 VDD.

| time after the SAMPLE edge (ns), VIN = 0.6 V | tt | ss_cold | ff_hot | ff_hot at 1.62 V |
|---|---|---|---|---|
| SAMPLE falls: reset open | 5.49 | 10.62 | 3.80 | 5.71 |
| S2 starts to fall (0.9 VDD) | 9.03 | 18.78 | 5.82 | 9.63 |
| INP has left VTH | 10.52 | 20.94 | 7.21 | 11.22 |
| INP joins TOP | 13.96 | 29.25 | 9.36 | 15.15 |
| break before make | 3.44 | 8.32 | 2.15 | 3.93 |
| SAMPLE rises: join open | 2.45 | 3.81 | 2.11 | 2.82 |
| INP back on VTH | 3.99 | 5.78 | 3.33 | 4.10 |
| break before make | 1.55 | 1.97 | 1.22 | 1.28 |
| reset starts to close | 6.00 | 8.53 | 5.12 | 6.39 |
| smallest break before make over the three inputs, falling | 3.44 | 7.85 | 2.15 | 3.40 |
| smallest break before make over the three inputs, rising | 1.45 | 1.97 | 1.12 | 1.28 |

The order holds at every corner with the conservative levels: the reset is open before S2 starts to fall, INP has left VTH before it joins TOP, and on the way back the join is open before INP returns to VTH and the reset closes last. The smallest gap is 1.12 ns, on the rising edge at ff_hot, where one delay cell is about 2 ns and the 10% levels take about half of it.

The same bench on 20 mismatch samples, with the common-mode damping in place, keeps the order on every sample. The smallest gaps over the three inputs and the 20 samples are:

| smallest break before make over 20 samples (ns) | ss_cold | ff_hot |
|---|---|---|
| SAMPLE falls (INP leaves VTH, then joins TOP) | 6.11 | 1.66 |
| SAMPLE rises (join opens, then INP returns to VTH) | 1.74 | 0.96 |
| VTH kick at the decision, largest (mV) | -0.043 | -0.176 |

At ff_hot on the rising edge the smallest sample keeps 0.96 ns between the join's gates reaching their off levels and S2 leaving its own, both judged at the conservative 10% levels, so the switches never overlap.

Command: `signoff sim benches/characterisation.toml comparator_phases --corner ff_hot,ss_cold --samples 20 -j 2`. View: schematic for preamp, latch, bias and threshold, the drawn core's extraction for sampler and DAC.

Commands: `signoff sim benches/characterisation.toml comparator_phases --corner tt`, `... --corner ss_cold,ff_hot -j 1` and `... --corner ff_hot --at vdd=1.62`, each with its own `--out`. View: schematic for preamp, latch, bias and threshold, the drawn core's extraction for sampler and DAC.

### VTH at the decision

The same runs read V(VTH) 50 ns before SAMPLE falls and at the instant CMPCLK crosses VDD/2 for the first decision, with the real threshold ladder (TRIM = 32) and the whole analog top. The budget of the threshold block is 0.1 LSB (0.47 mV).

| V(VTH) at the decision minus before the hold (mV) | tt | ss_cold | ff_hot | ff_hot at 1.62 V |
|---|---|---|---|---|
| VIN = 0 V | -0.071 | -0.021 | -0.080 | -0.083 |
| VIN = 0.6 V | -0.016 | 0.000 | -0.065 | -0.023 |
| VIN = 1.2 V | 0.004 | -0.001 | 0.024 | 0.041 |

The largest disturbance is 0.083 mV (0.018 LSB), well inside the budget. VTH also recovers slowly from a trial that drives the preamp to a rail. In the excursion runs below, 450 ns after TOP returns from a rail to VTH (just before the next decision), VTH is still up to 0.058 mV away from its value before the excursion at ff_hot and 0.017 mV at ss_cold. That is inside the budget as well.

### Charge drawn from TOP

In a conversion TOP floats on the array, so any charge that the comparator's input takes from it moves TOP by that charge over C_dac. `benches/comparator_charge.sp` drives TOP from a source at V through 100 Ohm, onto about 3.9 pF of MIM as the array, with the preamp, latch, bias and ladder attached. SAMPLE falls at 1.5 us, so INP leaves VTH and joins TOP, and at 2 us the source moves TOP to VTH as the search would end. A twin of the source, resistor and MIM without the comparator runs beside it, and its charge is subtracted, so what is left is the charge that the comparator's input (with the 2 fF estimated wire of sar_afe on TOP) drew. It is divided by C_dac (3.9 pF) and the LSB (4.6875 mV). Positive means drawn from TOP. The bow is the largest distance from the straight line through the two ends.

| V(TOP) (V) | tt (LSB) | ss_cold (LSB) | ff_hot (LSB) |
|---|---|---|---|
| 0.0 | 0.0688 | 0.0791 | 0.0558 |
| 0.1 | 0.0545 | 0.0646 | 0.0430 |
| 0.2 | 0.0403 | 0.0503 | 0.0291 |
| 0.3 | 0.0262 | 0.0359 | 0.0152 |
| 0.4 | 0.0121 | 0.0217 | 0.0014 |
| 0.5 | -0.0019 | 0.0074 | -0.0124 |
| 0.6 | -0.0158 | -0.0068 | -0.0261 |
| 0.7 | -0.0298 | -0.0210 | -0.0398 |
| 0.8 | -0.0437 | -0.0352 | -0.0535 |
| 0.9 | -0.0577 | -0.0493 | -0.0672 |
| 1.0 | -0.0716 | -0.0635 | -0.0809 |
| 1.1 | -0.0856 | -0.0777 | -0.0946 |
| 1.2 | -0.0996 | -0.0919 | -0.1083 |
| bow | 0.0005 | 0.0004 | 0.0008 |

The bow is at most 0.0008 LSB against the 0.25 LSB allowed. Because INP starts and ends every conversion on VTH, the pair's gate charge cancels, and what is left is 2.5 to 2.6 fC/V of linear capacitance (the wire and the join's off-state overlap and junction on the TOP side) plus a constant of -0.1 to -0.5 fC from the join's own switching. The slope is a gain error of about 0.17 LSB across the range and the constant an offset, both of which the endpoint correction removes.

Commands: `signoff sim benches/characterisation.toml comparator_charge --corner tt` and `... --corner ss_cold,ff_hot -j 1`. View: schematic (the core is not in the deck).

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate from `.noise` (with the sparse solver, since KLU breaks it). `benches/comparator_noise.sp` holds the preamp, latch (in precharge), bias and ladder, with TOP at VTH on the 3.9 pF of MIM through a silent 100 Ohm resistor, since the noise sampled on the array belongs to the sampler. It adds three parts, each referred to the input:

- the preamp with the join closed (SAMPLE low), from its output noise on OUTP - OUTN from 1 kHz to 100 GHz over the gain at 10 kHz. The stored offset is refreshed at every conversion and the longest test-mode hold is of the order of 100 us, so lower frequencies cancel. This part includes the ladder's noise on VTH, which reaches the pair's other gate.
- the noise frozen on the storage capacitors when the reset opens, from the output noise on OUTP - OUTN with SAMPLE high (reset closed, INP on VTH) over the same band, divided by the gain. It holds the kT/C of the reset switches on the actual capacitance and the preamp's own noise that passes the storage capacitors while they are reset. The plain sqrt(2 kT / 300 fF) over the gain is given beside it for comparison.
- the noise frozen on INP when it leaves VTH. Its total on INP is kT/C_INP, and the join shares that charge with the array, so on TOP it is kT / (rms C_dac).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail current (uA) | 1.245 | 0.867 | 1.844 |
| gain to the latch inputs at 10 kHz | 12.65 | 10.89 | 13.03 |
| preamp with the join closed (uV rms) | 176.0 | 153.5 | 211.9 |
| VTH's own noise, not referred (uV rms) | 36.7 | 30.3 | 45.0 |
| sampled on the storage capacitors (uV rms) | 62.2 | 100.3 | 62.1 |
| sqrt(2 kT / 300 fF) over the gain (uV rms) | 13.1 | 13.4 | 14.7 |
| sampled on INP, shared with the array (uV rms) | 1.7 | 1.5 | 2.0 |
| total (uV rms) | 186.7 | 183.3 | 220.8 |
| total (LSB rms) | 0.040 | 0.039 | 0.047 |

The estimate is at most 0.047 LSB rms against the 0.15 LSB allowed. The preamp's own noise dominates, and the noise frozen at the reset is several times the plain kT/C because the preamp's wideband noise passes the storage capacitors while they are reset. The latch's own noise is not included, since its input pair sees the preamp's gain ahead of it.

Commands: `signoff sim benches/characterisation.toml comparator_noise --corner tt,ss_cold,ff_hot -j 1`. View: schematic. All figures in this section are estimates from `.noise`.

### Latch inputs with TOP at a rail

`benches/comparator_excursion.sp` holds the preamp, latch, bias and ladder, with TOP driven through 100 Ohm onto the 3.9 pF of MIM. CLK runs at 1 MHz, so CMPCLK is high from every whole microsecond for 0.5 us. SAMPLE falls at 1.5 us with TOP at VTH, and TOP stays there for five decisions. The latch-input difference OUTP - OUTN is read 50 ns before the sixth, at 6.95 us. TOP then goes to 0 V or 1.2 V for eight decisions (a conversion) or for 100 decisions (a 100 us test-mode hold), and returns to VTH half a microsecond before the next decision. The difference is read again just before that decision, 2 us later and 5 us later, and a 2 mV step of TOP after that gives the gain. Each reading is referred to the input through that gain and corrected for V(VTH), which recovers slowly. The change of the stored offset is the reading 5 us after the return minus the one before the excursion. The reading before the next decision also holds the preamp's own recovery from the rail.

The minimum and maximum of OUTP and OUTN are taken from 1.6 us to the next decision after the return, so they include the five decisions with TOP at VTH. The reset switches' currents are the largest magnitude of @m...[id] of XRSPN, XRSPP, XRSNN and XRSNP over the same window.

| ss_cold (VDD 1.62 V, mid 0.648 V) | conversion, TOP 0 V | conversion, TOP 1.2 V | hold, TOP 0 V | hold, TOP 1.2 V |
|---|---|---|---|---|
| OUTP min, max (V) | 0.341, 1.111 | 0.680, 1.746 | 0.341, 1.111 | 0.680, 1.746 |
| OUTN min, max (V) | 0.680, 1.638 | 0.340, 1.112 | 0.680, 1.639 | 0.340, 1.112 |
| headroom of the highest latch input to VDD (mV) | -18 | -126 | -19 | -126 |
| reset switch current, largest (fA) | 1.9e-05 | 0.0042 | 2e-05 | 0.0042 |
| gain to the latch inputs | 10.52 | 10.52 | 10.52 | 10.53 |
| stored offset change, referred to the input (uV) | 15.2 | 5.4 | -11.2 | 43.6 |
| the same 2 us after the return (uV) | 16.2 | 6.4 | -12.9 | 46.4 |
| error at the next decision after the return (uV) | -311 | 384 | -339 | 425 |

| ff_hot (VDD 1.98 V, mid 0.792 V) | conversion, TOP 0 V | conversion, TOP 1.2 V | hold, TOP 0 V | hold, TOP 1.2 V |
|---|---|---|---|---|
| OUTP min, max (V) | 0.422, 1.143 | 0.583, 1.580 | 0.422, 1.143 | 0.584, 1.580 |
| OUTN min, max (V) | 0.619, 1.498 | 0.418, 1.143 | 0.620, 1.498 | 0.418, 1.143 |
| headroom of the highest latch input to VDD (mV) | 482 | 400 | 482 | 400 |
| reset switch current, largest (fA) | 0.32 | 0.35 | 0.32 | 0.35 |
| gain to the latch inputs | 12.29 | 12.29 | 12.28 | 12.28 |
| stored offset change, referred to the input (uV) | 20.2 | -11.8 | 212.5 | -179.1 |
| the same 2 us after the return (uV) | 19.9 | -10.6 | 221.7 | -186.0 |
| error at the next decision after the return (uV) | 6 | 3 | 208 | -173 |

| ff, 125 C, 1.62 V (mid 0.648 V) | conversion, TOP 0 V | conversion, TOP 1.2 V | hold, TOP 0 V | hold, TOP 1.2 V |
|---|---|---|---|---|
| OUTP min, max (V) | 0.309, 0.917 | 0.462, 1.375 | 0.309, 0.917 | 0.462, 1.375 |
| OUTN min, max (V) | 0.523, 1.274 | 0.301, 0.917 | 0.524, 1.274 | 0.301, 0.917 |
| headroom of the highest latch input to VDD (mV) | 346 | 245 | 346 | 245 |
| reset switch current, largest (fA) | 6.2 | 7.6 | 6.2 | 7.6 |
| gain to the latch inputs | 11.88 | 11.88 | 11.87 | 11.87 |
| stored offset change, referred to the input (uV) | 9.4 | -15.7 | 104.3 | -156.5 |
| the same 2 us after the return (uV) | 8.4 | -13.6 | 108.4 | -161.8 |
| error at the next decision after the return (uV) | -5 | 0 | 94 | -147 |

These runs were made with the common-mode damping in place. Both latch inputs stay inside the rails at ff_hot and at ff, 125 C, 1.62 V, with at least 0.25 V to spare, but not at ss_cold, where the rising input peaks 126 mV above VDD (109 mV before the damping, whose slower loop lets the outputs' common mode move a little further). The preamp's static swing is only about 0.5 V of that. The rest comes in a spike at every falling edge of CMPCLK, when the latch's precharge pulls the drain of the fully-on input device from ground to VDD and kicks its floating gate, and the same kickback ratchets both inputs' common mode up from `mid` over the first decisions (design note "Latch input above VDD at ss_cold is kickback, not the preamp's swing", with the attempts to close it). The reset switches carry a few aA at -40 C, and the stored offset moves by at most 44 uV at ss_cold, less than before the damping. The error at the next decision at ss_cold, -0.34 to 0.43 mV, is the preamp's own recovery from the rail 450 ns after TOP returns, about as before the damping (-0.35 to 0.47 mV), and it is absent 2 us later. The stored offset changes by up to 0.21 mV over a 100 us hold at ff_hot, through the reset switches' leakage, which is 0.05 LSB.

The latch's first-stage drain DP, which floats while its precharge is off, is pushed up to 1.709 V at ss_cold (89 mV above VDD) by the regeneration about 60 ns into a decision with TOP at 1.2 V, and DN to 1.642 V. That is far below a junction's turn-on and is left as it is.

Commands: `signoff sim benches/characterisation.toml comparator_excursion --corner ss_cold,ff_hot -j 2` and `... --corner ff_hot --at vdd=1.62`, run on the design with the common-mode damping (a 31 um XCDAMP, since made 30 um). The DP and DN peaks come from a scratch copy of the ss_cold deck cut to one conversion and saving the latch's nodes. View: schematic (the core is not in the deck); the reset switches' currents are device currents, so this bench stays on the schematic.

### Offset drift

The command bench `sarbench/drift.py` finds the trip point of the whole decision path in test mode (TCODE = 128, TRIM = 32) twice on each mismatch sample: at 1.8 V and 27 C on the corner's process, and at the corner's own supply and temperature. Each trip point is a bisection on single decisions to 20 uV, in `benches/decision.sp` with the drawn core. Note that this deck's guard (build/benches/guard_decision.spice) holds the step to 100 ps after CMPCLK rises, not 50 ps. The drift is the second minus the first. The budget asks for a drift of the offset left after storage with sigma at most 0.4 mV (1.2 mV at 3 sigma).

| figure over 20 mismatch samples (mV) | ff_hot | ss_cold |
|---|---|---|
| offset at 1.8 V and 27 C, mean and sigma | -0.55, 0.34 | -0.37, 0.34 |
| offset at the corner, mean and sigma | -0.64, 0.35 | -0.38, 0.37 |
| drift, mean | -0.089 | -0.014 |
| drift, sigma | 0.054 | 0.058 |
| drift, rms | 0.103 | 0.058 |
| drift, smallest and largest | -0.215, 0.000 | -0.156, 0.078 |

The drift's sigma is 0.054 mV at ff_hot and 0.058 mV at ss_cold, far inside the 0.4 mV of the budget, and the worst of the 40 drifting samples, -0.215 mV, is well inside 1.2 mV. The trip points come from bisections that end on a grid of about 20 uV, so the smallest drifts are not resolved. The offset left after storage has a sigma of about 0.35 mV and a mean of -0.4 to -0.6 mV before trim; the trim code moves by about 0.8 mV a step, so it sits within one step of 32.

An earlier run of the same bench, with the latch inputs reset to VDD/2 and the decision deck at the default reltol of 1e-3, gave a drift sigma of 0.23 mV at ff_hot and 0.25 mV at ss_cold (worst -0.64 mV). Two things changed between the runs: the reset level, and the decision deck's reltol, now 1e-4 because the stored offset on the floating latch inputs must survive long time steps. The runs do not tell how much of the earlier spread each change removed. At reltol 1e-3 a single trip point at tt moved by 0.3 mV against a deck on 50 ps steps throughout (design note "StrongARM decisions need a 50 ps time step", section "Later: the step guard and reltol"), which is the size of the earlier spread.

Command: `signoff sim benches/characterisation.toml drift --corner ss_cold,ff_hot --samples 20 -j 5`, run on 2026-12-25 on the design with the 0.4 VDD reset. View: schematic for preamp, latch, bias and threshold, the drawn core's extraction for sampler and DAC.

## Not covered

- The excursion at the other crossings (ss at -40 C and 1.62 V is the ss_cold corner itself, sf, fs and the passives against transistors). Only ff at 125 C and 1.62 V was run.
- The phase sequence, the charge drawn from TOP and the noise estimate above were run with the latch inputs reset to VDD/2 and were not run again at 0.4 VDD. The reset level sets only the latch side of the storage capacitors, but the noise frozen at the reset depends on the reset switches' resistance, which changes with it.
- The latch's own noise, and any noise figure from a transient. ngspice devices are silent in transient, so every noise figure here is an estimate from `.noise`.
- The settling of the preamp within 300 ns of an ordinary trial. The excursion bench reads the error only 450 ns after a return from a rail, which is the worst trial there is.
