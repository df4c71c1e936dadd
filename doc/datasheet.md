# SAR ADC, 8 bits, 10 kS/s, SKY130

An 8-bit successive-approximation ADC for the digital diagnostic monitor of an optical-link
transceiver. It converts 0 to 1.2 V, driven through 10 kOhm, against a 1.2 V reference, from a
1.62 to 1.98 V supply over -40 to 125 C. One trim of the comparator offset at 27 C holds the
codes over supply and temperature. One LSB is 4.6875 mV.

The input is sampled onto the top plate of a 256-unit MIM capacitor DAC by a CMOS transmission
gate whose half-width dummies switch on the opposite phase. A preamplifier with offset storage
and a double-tail latch compare the top plate with a trimmed threshold near VREF/2, and the SAR
logic runs a binary search of eight decisions, one per 1 MHz clock cycle.

The specification names a StrongARM latch, and this converter uses a double-tail latch instead.
The latch's inputs float on the preamp's storage capacitors, and a StrongARM's input pair draws
its channel charge from them each time the clock turns its tail on, by an amount that depends on
their levels and exceeds the signal. The double-tail latch biases its pair from the hold on, so
that charge is drawn while the inputs are still held, and the clock only releases the precharge
of the pair's drains.

## Figures

Every figure names its view: "sch + ext" is the schematic of comparator, bias, ladder and logic
with the drawn core's capacitance-only extraction, "model" is the real-number model with
parameters from block simulations of that view at the same corner, and "layout" is the routed
logic with its extracted wiring. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

Both tables come from the CI run on commit eb40f49, made before the comparator, threshold ladder
and bias were drawn and before the preamp's common-mode loop was damped. The converter is now
signed with all four drawn cells as their extractions, and these tables were not taken again in
that view.

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| code error after endpoint correction, eight inputs 0.02 to 1.18 V, after the production trim | at most 1 LSB | 0.56 LSB | 0.43 LSB | 0.42 LSB | sch + ext |
| the same at TRIM = 32, logic as transistors | at most 1 LSB | 0.56 LSB | | | sch + ext |
| gain error before endpoint correction | | 1.6% | 1.6% | 2.4% | sch + ext |
| held-value error, pedestal and droop until the last decision | at most 2 mV | 0.35 mV | 0.21 mV | 0.60 mV | sch + ext |
| comparator offset after trim, worst of 20 mismatch samples | at most 0.5 LSB | 0.090 LSB | 0.081 LSB | 0.098 LSB | sch + ext |
| comparator offset before trim, 20 mismatch samples | | -0.24 to 0.04 LSB | -0.27 to 0.06 LSB | -0.26 to -0.004 LSB | sch + ext |
| trim step, at -40, 27 and 125 C | 0.6 to 1.0 mV | 0.795 to 0.802 mV | 0.794 to 0.801 mV | 0.797 to 0.804 mV | sch + ext |
| trim step drift from its 27 C value | at most 7% | 0.67% | 0.56% | 0.67% | sch + ext |
| DNL at the major carries, forced in test mode | at most 0.5 LSB | 0.118 LSB | 0.100 LSB | 0.142 LSB | sch + ext |
| the same, worst of 20 mismatch samples | at most 0.5 LSB | 0.158 LSB | | | sch + ext |
| bias start-up, within 2% after the supply ramp | at most 50 us | 10.2 us | 12.4 us | 10.0 us | sch |
| factor a = C_dac / (C_dac + C_p) | | 0.978 | 0.980 | 0.972 | sch + ext |

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| SNDR, 998.5 Hz at -1 dBFS, 4096 points (estimate) | at least 45 dB | 49.15 dB | 48.86 dB | 48.87 dB | model |
| ENOB (estimate) | | 7.87 | 7.83 | 7.83 | model |
| largest DNL over all 255 transitions | | 0.124 LSB | 0.096 LSB | 0.150 LSB | model |
| largest INL, endpoint line | | 0.082 LSB | 0.057 LSB | 0.110 LSB | model |
| missing codes | | none | none | none | model |
| model codes against transistor codes, eight inputs | at most 1 LSB | 1 | 1 | 1 | model, sch + ext |
| comparator noise, referred to the input (estimate) | | 185 uV | 178 uV | 220 uV | sch |

The SNDR and ENOB are estimates because the comparator noise in the model comes from `.noise`.
ngspice has no periodic noise analysis and its devices are silent in transient. The noise is
small against the quantisation noise of 1.35 mV rms, so an ideal 8-bit converter would read
about the same SNDR (48.9 dB at -1 dBFS).

The model converts six of the eight inputs of the conversion rows to the same codes as the
transistors at each corner, and the other two by one code apart. At tt the inputs centred on
codes 4 and 251 read 1 and 254 in the model and 2 and 253 on transistors, at ss_cold those on 39
and 216 read 37 and 218 against 38 and 217, and at ff_hot those on 181 and 216 read 183 and 219
against 182 and 218. The model's group weights are read in one hold at VREF/2, with the top plate
between 0.6 and 1.2 V, and the one-code differences were not traced further.

## Linearity and spectrum

![DNL and INL at three corners](datasheet_linearity.png)

![Spectrum of the -1 dBFS tone at tt](datasheet_spectrum.png)

Both plots come from the model. The transition record (all 255 transitions) is found by
bisection on the model's codes with its noise off, and the DNL is the code width against the
mean width from the first to the last transition. The largest steps sit at the carries into the
upper bits, where the groups' own weights differ most from their binary share. The full record
is written as `transitions.csv` in the model bench's folder at each corner.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference, supply of the bottom-plate drivers and the threshold ladder |
| VIN | input | 0 to 1.2 V, driven through 10 kOhm |
| CLK | input | 1 MHz, 50% duty cycle |
| RST_N | input | asynchronous reset, active low |
| START | input | rising edge starts a conversion, high for at least two CLK periods |
| TEST | input | test mode, taken when a START is accepted |
| TCODE[7:0] | input | DAC code forced in test mode |
| TRIM[5:0] | input | offset trim code, 32 at mid-scale |
| D[7:0] | output | result, stable while DONE is high |
| DONE | output | high whenever the converter is idle |
| DEC | output | latest comparator decision |

## Operation

While idle, the converter tracks VIN with the bottom plates at mid-code. START is synchronised by
two flip-flops. A START is accepted on the rising edge of the synchronised START while the
converter is idle, and DONE and SAMPLE fall at the accepting CLK edge, the third rising edge
after START rises. Eight decisions follow, one per cycle, and D and DONE change together 11
cycles after START rises. D then holds until the next conversion ends. At 10 kS/s a frame is 100
CLK cycles, so the input is tracked for about 89 us of each frame.

| event | CLK rising edge after START rises |
|---|---|
| input held, DONE falls | 3 |
| decisions on bits 7 to 0 | 4 to 11, each while CLK is low before the edge |
| D valid, DONE rises | 11 |

START must go low before the next conversion can be started. A START that is held high past the
end of a conversion, or that rises during a conversion and is still high at its end, starts
nothing. A START that is high when reset is released starts a conversion once it has been
synchronised. Reset returns the converter to tracking with the bottom plates at mid-code, DONE
high and D at 0.

The source resistance of 10 kOhm and the sampler's gate set a tracking time constant of at most
0.17 us (ss_cold, model bench), so the input settles to well under 0.1 LSB between frames.

## Test mode

With TEST high when a START is accepted, the input is held for as long as START stays high and
the DAC follows TCODE, registered at every rising CLK edge. The comparator decides once per cycle
and DEC carries the decision. DONE is low during the hold and rises three CLK edges after START
falls. D keeps the result of the last normal conversion.

The top plate sits at VIN - a (TCODE LSB - VREF/2), with a near 0.98. A code that takes the top
plate outside 0 to 1.2 V forward-biases the junctions on it and spoils the held charge. After
such a code the decisions of the same hold are not valid, and a new START is needed before
further decisions are used. For example, with VIN = 0.02 V, code 255 would put the top plate
near -0.56 V.

## Production trim

The trim is searched once at 1.8 V and 27 C in test mode, with TCODE = 128 and VIN half a trim
step (0.4 mV) above VREF/2, so that the search rounds to the nearest code. The search finds the
highest TRIM at which DEC is still 1, taking the majority of 15 decisions at each step because the
comparator noise is about a quarter of a step. It starts at TRIM = 32 and moves away by 1, 2, 4,
... codes until DEC changes, then bisects the last move, so a part within one code of mid-scale
takes two steps where a binary search takes six, and both find the same code. A search that ends at code 0
or 63 means that the offset lies beyond the trim's reach, and the part fails. The trim step is
0.8 mV, and the 64 codes cover about +-25 mV.

## Power

At 1.8 V, 27 C, typical and 10 kS/s the converter draws 4.64 uW in all, 3.93 uW from VDD and 0.72
uW from VREF, against the 12 uW of the specification (sch + ext, with the logic as transistors).
The standard cells are simulated from the kit's cell netlists, which carry no junction areas or
wiring capacitance, so the clock's share of this figure is low. The figure is the mean of three
frames, run side by side, that convert 0.3, 0.6 and 0.9 V, and it includes the bias, the preamp,
the threshold ladder, the DAC's switching and the logic. Each run simulates the conversion and
four idle clock cycles after it, and counts the rest of the 100 us frame as repeats of those
cycles. Most of the power is static. Between conversions the converter draws 4.30 uW, mostly the
preamp's tail and the bias from VDD and the ladder's 0.55 uA from VREF, so the power hardly
changes with the input (4.61 to 4.66 uW).

## Layout

![Drawn core](sar_core.png)

The core (the 256-unit array with its dummy ring, the nine bottom-plate drivers and the sampling
gate with its dummies) is drawn by a Magic script from the kit's device generators. It passes
DRC and LVS, and its extraction takes the place of the sampler and DAC schematics in every
converter figure above. The logic is placed and routed by the stock OpenROAD flow for sky130hd
(die of 61 by 61 um, no routing, DRC or antenna violation). The comparator (sar_comparator,
preamp and latch in one cell), the threshold ladder (sar_threshold) and the bias (sar_bias) are
drawn too, each by a Magic script from the kit's device generators, and each passes DRC and LVS
in its own sign-off configuration. The layout record, in its sections Drawn bias, Drawn
threshold ladder and Drawn comparator, gives their floorplans, ports and extracted figures. The
converter's configuration signs all four cells as their capacitance-only extractions, but the
figures above were taken before the other three were drawn (How the figures were made).

## Known limits

These are the points where the design misses its own budgets, although every row of the
specification is met. Each stands in the project's pending list with its figures.

- The factor a = C_dac / (C_dac + C_p) is 0.972 at ff_hot against the 0.98 of the architecture,
  because the drawn core's top-plate wiring adds about 59 fF. The end inputs read 1 and 254 at
  ff_hot, one code from clipping.
- The sampler's pedestal reaches 0.64 mV at ff_hot and 0.70 mV at ff, 125 C, 1.62 V, against a
  budget of 0.5 mV. The held-value error stays below 1 mV against its limit of 2 mV.
- The threshold ladder draws 0.66 uA at ss, -40 C, 1.62 V with low resistors, against a budget of
  0.6 uA. It draws 0.55 uA at typical, where the power row is judged.
- With the top plate at 1.2 V through a whole conversion or a long test-mode hold at ss_cold, one
  of the comparator's floating latch inputs rises 0.11 V above VDD. The stored offset moves by at
  most 0.11 mV, so no decision is disturbed, but the margin is gone there.
- The maximum-slew limit of the standard cells (1.5 ns) is below the tester's 3 ns edges at the
  logic's 11 input buffers. The interface's own edges are not a layout error, and they are not
  counted as flow violations.

## How the figures were made

Every figure above comes from the CI run of `.ci/run` on a clean clone of commit eb40f49 on
2026-12-25, in which both configurations, `signoff/sar_adc.toml` and `signoff/sar_core.toml`,
gave SIGNOFF PASS. At that commit the comparator, threshold ladder and bias were schematics, the
preamp's common-mode loop had no damping, and the drawn core was the only extraction in the
converter, so the figures describe that design, in the views that their rows name. Later commits
drew the three cells and damped the loop, and the converter is now signed with the four
extractions. The figures here were not taken again from a run of the current design. The plots
were drawn by `scripts/datasheet_plots.py` from the model records of the CI run on commit
89ba7d5, whose figures are the same (`make datasheet-plots MODEL_SPEC=...`). The noise estimate
comes from `.noise`, and the figures that depend on it (SNDR, ENOB) are estimates. Block
characterisation records outside CI (the comparator, the sampler sweep and the crossings of
process, supply, temperature and passives) are in the comparator, sampler and crossings records
under doc/.
