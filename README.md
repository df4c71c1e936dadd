# 8-bit SAR ADC on SKY130

An 8-bit, 10 kS/s successive-approximation ADC for the diagnostic monitor of an optical-link
transceiver, on the SkyWater SKY130 PDK. It converts 0 to 1.2 V, driven through 10 kOhm, against
a 1.2 V reference, from a 1.62 to 1.98 V supply over -40 to 125 C, with one production trim of
the comparator offset at 27 C. One LSB is 4.6875 mV.

The input is sampled onto the top plate of a 256-unit MIM capacitor DAC through a CMOS
transmission gate whose half-width dummies switch on the opposite phase and take back the
channel charge. The top plate is compared with a trimmed threshold near VREF/2 by a cascoded
preamplifier and a double-tail latch, and the SAR logic steps the DAC bottom plates through a
binary search. Every analog block is drawn: the sampler, the array and its bottom-plate drivers
are one cell, sar_core, and the comparator (preamp and latch together, sar_comparator), the
threshold ladder (sar_threshold) and the bias (sar_bias) are three more. The analog top sar_afe
joins them with estimated wire loads on TOP, VTH and VBP.

The comparator stores its own offset while the converter tracks. The preamp's input sits on VTH
and its outputs charge two storage capacitors whose latch side is held at 0.4 VDD. When the
input is held, the latch side is let go first, then the preamp's input leaves VTH and joins TOP,
so every decision compares TOP with VTH around the stored state, and only the latch's small
offset, divided by the preamp's gain of 11 to 14, is left for the trim and for drift. The
preamp's output common mode is held by its NMOS loads, whose gates sit on the midpoint `cm` of
the resistor strings, and a series RC from `cm` to VSS keeps that loop at 70 degrees of phase
margin or more.

The specification names a StrongARM latch. The comparator uses a double-tail latch instead,
because its inputs float on the storage capacitors. A StrongARM's input pair fills its channel
when the clock turns its tail on, and the charge that it draws from the two floating inputs
differs with their levels by more than the signal, which gave trip points set by the latch's own
offset (design note "Latch inputs kicked by the input pair's channel charge"). The double-tail
latch biases its input pair from the hold on, so the channel charge is in place before the
inputs float, and the clock only releases the precharge of the pair's drains.

```
 VIN ──10k──┐        sar_core (drawn)                       sar_comparator (drawn)
            └── sampler (TG + half-width dummies) ──┬── TOP ─/─► preamp ─||─► latch ─► DEC ───────────┐
                                                    │            ▲ (offset storage)                  │
                256-unit array, 9 drivers ──────────┘           VTH ◄── sar_threshold (drawn)        │
                        ▲ BP_N[8:0]                              ▲ TRIM[5:0]                         │
                        └──────────── SAMPLE, CMPCLK ◄── sar_logic ◄── CLK START TEST TCODE ◄────────┘
 sar_bias (drawn; beta multiplier, self-disabling start-up) ──► preamp tail
```

## Results

Every figure below comes from the CI run on commit eb40f49, made before the comparator, threshold
ladder and bias were drawn and before the preamp's common-mode loop was damped. Its view is the
schematic of the comparator, bias, ladder and logic with the drawn core's capacitance-only
extraction ("sch + ext"), or the extracted core alone ("ext"), as the last column says. The
converter is now signed with all four drawn cells as their extractions, and this table was not
taken again in that view. The logic is the synthesised sky130_fd_sc_hd netlist in convert_tt and
power, and its RTL joined through ngspice d_cosim in the other whole-converter benches. The
mismatch rows take 20 samples at each corner shown.

| figure | limit | tt | ss_cold | ff_hot | bench | view |
|---|---|---|---|---|---|---|
| conversion_typical, code error after endpoint correction, logic as transistors | 1 LSB | 0.56 | | | convert_tt | sch + ext |
| conversion, after the production trim | 1 LSB | 0.56 | 0.43 | 0.42 | convert | sch + ext |
| gain error before endpoint correction (reported) | | 1.62% | 1.62% | 2.43% | convert | sch + ext |
| end codes for inputs centred on codes 4 and 251 | | 2, 253 | 2, 253 | 1, 254 | convert | sch + ext |
| factor a = C_dac / (C_dac + C_p), with the preamp joined | | 0.978 | 0.980 | 0.972 | convert | sch + ext |
| held_error, pedestal and droop (mV) | 2 mV | 0.35 | 0.21 | 0.60 | hold | sch + ext |
| offset after trim, worst of 20 mismatch samples | 0.5 LSB, stretch 0.25 LSB | 0.090 | 0.081 | 0.098 | trim | sch + ext |
| offset before trim, 20 mismatch samples (reported) | | -0.24 to 0.04 LSB | -0.27 to 0.06 LSB | -0.26 to -0.004 LSB | trim | sch + ext |
| trim_step, at -40, 27 and 125 C | 0.6 to 1.0 mV | 0.795 to 0.802 | 0.794 to 0.801 | 0.797 to 0.804 | trim_step | sch + ext |
| trim_step_drift | 7% | 0.67% | 0.56% | 0.67% | trim_step | sch + ext |
| dnl_carries | 0.5 LSB | 0.118 | 0.100 | 0.142 | dnl | sch + ext |
| dnl_carries_mismatch, worst of 20 samples | 0.5 LSB | 0.158 | | | dnl | sch + ext |
| dnl_carries of the core alone | 0.5 LSB | 0.118 | 0.100 | 0.142 | core dnl | ext |
| bias_startup | 50 us | 10.15 | 12.40 | 10.03 | startup | sch |
| bias current, all of sar_bias (uA) | budget at most 0.8 at tt, 1.3 at ff_hot | 0.50 | 0.35 | 0.74 | startup | sch |
| power at 10 kS/s, 1.8 V and 27 C (uW), the clock's share low | 12 uW | 4.64 | | | power | sch + ext, cells without junction areas or wiring capacitance |
| sndr, 998.5 Hz at -1 dBFS (estimate, comparator noise from .noise) | 45 dB, stretch 47 dB | 49.15 | 48.86 | 48.87 | model | model |
| model_agreement, model codes against transistor codes | 1 LSB | 1 | 1 | 1 | model | model, sch + ext |
| logic_bench, failed checks of the logic bench | 0 | 0 | | | logic | RTL + model |
| logic_reset, output bits unknown after reset | 0 | 0 | | | reset | mapped netlist |
| flow_violations, routing, DRC and antenna violations of the routed logic | 0 | 0 | | | flow | layout |
| setup_slack_slow, hold_slack_slow, ss cells at -40 C and 1.6 V with maximum RC, 5% derate | at least 0 ns | 195.57, 0.599 ns | | | flow | layout |
| setup_slack_fast, hold_slack_fast, ff cells at -40 C and 1.95 V with minimum RC, 5% derate | at least 0 ns | 198.77, 0.109 ns | | | flow | layout |

The figures come from the CI run of `.ci/run` on a clean clone made on 2026-12-25 (SIGNOFF PASS
for both configurations then signed, 29.3 minutes on 8 cores, commit eb40f49), read from its
`build/signoff/sar_adc/spec` and `build/signoff/sar_core/spec` folders. The conversion codes at
tt are 2, 37, 73, 110, 145, 182, 218 and 253 for the inputs centred on codes 4, 39, 74, 110, 145,
181, 216 and 251, the same with the logic as transistors (convert_tt, TRIM = 32) and as RTL
(convert, after the production trim). The offset before trim is printed by the trim bench for
every sample, with TRIM = 32 and the preamp's offset already stored. The sndr figures are
estimates, because the model's comparator noise comes from `.noise`. The datasheet
(doc/datasheet.md) has the model's linearity and spectrum.

The factor a is below the 0.98 that SAR ADC architecture, Sampling and conversion, asks for at
cap low: the drawn core puts about 59 fF on TOP besides the array (the top-plate spines and feed
tree, doc/layout.md), and the joined preamp input about 10 fF more. The end inputs still read 1
and 254 at ff_hot, one code from the clipping that fails a conversion run. This budget miss is a
row of the pending list.

The two logic rows have no process corner. They are Icarus runs of the RTL around the
real-number model and of the mapped netlist with the kit's functional cell models.

The flow rows come from the routed logic with its extracted wiring ("layout"). They are judged
once, under the typical corner of the configuration, because the bench sets its own slow and fast
corners (Logic layout, below).

Rows that are not met yet, and the parts of the specification that are not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.

## Usage

Convert the eight test inputs at the typical corner and print the codes. The logic runs as
transistors, so the bench splits the inputs into two runs of four 12 us frames side by side,
which take about 10 minutes on an idle machine:

```
make convert
```

Run what CI runs, from a clean clone (installs its Debian packages, builds everything, runs the
pytest tests and the whole sign-off, and prints the pending list):

```
.ci/run
```

Its test command is `make ci`. The build needs ngspice, Icarus Verilog, Yosys, Magic, Netgen,
KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A PDK under
`$PDK_ROOT`, and Python packages from `requirements.txt`, which the Makefile installs into
`build/venv`. Each drawn cell has a Magic script under `layout/` that places the kit's device
generators, and a make target that writes its GDS (`make` builds all four):

| cell | script | target | GDS |
|---|---|---|---|
| sar_core | layout/sar_core.tcl | core | build/core/sar_core.gds |
| sar_comparator | layout/sar_comparator.tcl | comparator-layout | build/layout/comparator/sar_comparator.gds |
| sar_threshold | layout/sar_threshold.tcl | threshold-layout | build/layout/threshold/sar_threshold.gds |
| sar_bias | layout/sar_bias.tcl | bias-layout | build/layout/bias/sar_bias.gds |

The sign-off is made by `signoff`, a tool this project needs and does not contain. Only
`SIGNOFF PASS`, its last line, is signed off, and `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. It signs five configurations, each holding its figures to
the specification's limits:

| configuration | what it signs |
|---|---|
| signoff/sar_core.toml | the drawn core: DRC, LVS, extraction and the DAC's DNL on the extracted core alone |
| signoff/sar_comparator.toml | the drawn comparator: DRC, LVS, extraction and the overshoot of the preamp's output common mode after a 10% step of its tail current |
| signoff/sar_threshold.toml | the drawn ladder: DRC, LVS, extraction and the trim step and its drift on the ladder alone |
| signoff/sar_bias.toml | the drawn bias: DRC, LVS, extraction and its start-up, loaded by the preamp's tail, with the planted start-up fault |
| signoff/sar_adc.toml | the whole converter at every corner, with the four drawn cells as their capacitance-only extractions |

The logic is checked by two Icarus benches that run in seconds. `benches/sar_logic_tb.sv` runs
the RTL around the real-number model through conversions across the range, short, held and late
STARTs, TEST changed during a conversion, reset during a conversion and a test hold, and a test
hold that steps TCODE. `benches/sar_logic_reset_tb.sv` resets the mapped netlist from an unknown
state with CLK, START, TEST and DEC each low, high or moving and TCODE fixed or counting, and
counts the output bits left unknown while reset is held and three cycles after its release. The
pytest tests run the first bench on the mapped netlist as well:

```
signoff sim signoff/sar_adc.toml logic --corner tt
build/venv/bin/python -m sarbench.logic bench --netlist build/logic/sar_logic.v
```

Block characterisation outside CI is in `benches/characterisation.toml`, on the schematics, and
`benches/characterisation_drawn.toml`, on the drawn cells' extractions (records in
doc/comparator.md and doc/sampler-sweep.md). `make crossings` runs each block's shortest
bench at the crossings of process, supply, temperature and passives (record in
doc/crossings.md).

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

While idle, the converter tracks VIN with the bottom plates at mid-code. START is synchronised
by two flip-flops, so a START must stay high for at least two CLK periods. A START is accepted
on the rising edge of the synchronised START while the converter is idle. DONE and SAMPLE fall at
the accepting CLK edge (the third rising edge after START rises), eight decisions follow, one per
cycle, and D and DONE change together 11 cycles after START. D then holds until the next
conversion ends.

START must go low before the next conversion can be started. A START that is held high past the
end of a conversion, or that rises during a conversion and is still high at its end, starts
nothing. A host that waits for DONE to fall after raising START can tell that a START was lost,
because DONE is high whenever the converter is idle. This holds during and after reset and after
a test-mode hold.

Reset returns the converter to tracking with the bottom plates at mid-code, DONE high and D at 0.
A START that is high when reset is released starts a conversion once it has been synchronised.

## Test mode

With TEST high when a START is accepted, the input is held for as long as START stays high and
the DAC follows TCODE, registered at every rising CLK edge. The comparator decides once per cycle
and DEC carries the decision. DONE is low during the hold and rises when it ends, three CLK edges
after START falls. D keeps the result of the last normal conversion.

The top plate sits at VIN - a (TCODE LSB - VREF/2), with a near 0.98. A code that takes this
outside 0 to 1.2 V forward-biases the junctions on the top plate and spoils the held charge.
After such a code, the decisions of the same hold are not valid, and a new START is needed
before further decisions are used. For example, with VIN = 0.02 V, code 255 would put the top
plate near -0.56 V. The production trim holds VIN near VREF/2 and forces code 128, which is safe.

## Production trim

The trim is searched once at 1.8 V and 27 C in test mode, with TCODE = 128 and VIN half a trim
step above VREF/2, so that the search rounds to the nearest code. The search finds the highest
TRIM at which DEC is still 1. It starts at TRIM = 32 and moves away by 1, 2, 4, ... codes until
DEC changes, then bisects the last move, so a part within one code of mid-scale takes two steps
where a binary search takes six, and both find the same code. In production each step takes the
majority of 15 decisions, because comparator noise is comparable to a trim step. ngspice devices
are silent in transient, so the benches take one decision a step. The procedure is `sarbench/trim.py`.

A search that ends at code 0 or 63 cannot be told from an offset beyond the trim's reach, so the
procedure reports both ends as out of range and the trim fails. The codes it returns lie in 1 to
62.

The trim bench (`sarbench/offset.py`) then finds the trip input of the whole decision path at the
corner's supply and temperature, by bisection on single decisions, to 40 uV with the trim code
and to 200 uV at TRIM = 32. Each bisection first searches a narrow window where the trip is
expected: 0.64 mV about VREF/2 after the trim, and 0.8 mV about the trimmed trip less one step
per code before it. A trip outside that window is searched again within 4 mV. The window's ends
are decided only when the bisection closes on one of them, and at a trim code of 32 the trip
before the trim is the one after it. One ngspice session serves the trim and both trips. Away
from the trim's own supply and temperature it moves to the corner's by `alter` and `option temp`,
which keeps the sample's mismatch and gave the same trips as a session of its own. A sample
that trims to code 31 or 32 then takes 7 decisions. The trim step bench (`sarbench/trim_step.py`)
moves one session through its temperatures. It searches the trips at TRIM = 0 and 63 at 27 C
first, within 1.28 mV of where the design step puts them, and those at -40 and 125 C within 0.64
mV of the trips at 27 C.

## Model

`model/sar_afe_model.sv` is a real-number model of the analog top, sar_afe, which runs with the
RTL of sar_logic in Icarus. While SAMPLE is high the top plate follows the input with the lag of
the tracking time constant, V_held = VIN - tau(VIN) dVIN/dt. At the hold it takes the sampler's
pedestal and then droops, and each group of the DAC moves it by its own weight, which carries the
top-plate parasitics:

    V(TOP) = V_held + pedestal(V_held) - droop(V_held) t - sum_k w_k (b_k - b_k at the hold)

At every rising CMPCLK the model takes the residue V(TOP) - V(VTH), with V(VTH) = VTH_32 + (TRIM -
32) 0.8 mV, and decides 1 when the residue is above the comparator's offset plus a seeded normal
draw of its noise.

The preamp's input is left out of the model. It joins TOP at VTH after the hold, and every search
ends with TOP at VTH, so its gate holds the same charge at both ends of a conversion and takes no
part in the code. The pedestal and the weights are therefore taken with the input kept on VTH,
and the weights with TOP swinging about VTH, where the search decides (design note "Model one
code apart from the transistors at two inputs"). The weights deck runs sar_afe_tracking, which
the model bench types out from the analog top's netlist with the comparator's SAMPLE moved to a
pin of its own, so that the analog top's wiring of the bottom plates stays in the model.

The residue of a conversion is V(TOP) - V(VTH) at its last decision, the eighth rising CMPCLK
after the hold, in LSB of 4.6875 mV. The conversion deck reads the nets TOP and VTH of sar_afe
where CMPCLK crosses VDD/2, and the model reads its own V(TOP) and V(VTH) at the same edge. The
last trial is the final code with its LSB set, so an ideal converter reads -0.5 LSB for an input
centred on an even code and +0.5 LSB for one centred on an odd code. The residue shows a
disagreement between the model and the transistors long before it moves a code.

Every parameter is made at the corner that signoff hands the bench, from the kit's devices and
the drawn core's extraction, by these block simulations:

| parameter | block simulation |
|---|---|
| group weights w_k, and VTH_32 | one hold per group at code 128, the group switched alone with TOP half its step either side of VTH and the preamp's input on VTH (`benches/model_weights.sp`) |
| tracking time constant at the eight inputs | a 10 mV step while tracking (`benches/model_tau.sp`) |
| pedestal and droop at the eight inputs | the hold bench (`benches/hold.sp`) |
| comparator offset at TRIM = 32 | trip input of the whole decision path by bisection on single test-mode decisions, less the pedestal, droop and VTH_32 |
| comparator noise | `.noise` of the comparator (`benches/comparator_noise.sp`), an estimate |

The command bench `model` (`sarbench/model.py`) runs these simulations in four ngspice threads,
at a lower priority than the benches beside it. The model then converts a 998.5 Hz tone (409
cycles in 4096 points, coherent at 10 kS/s) at -1 dBFS with a fixed seed for the SNDR, and finds
all 255 transitions by bisection with its noise off. The record goes to `transitions.csv` in the
run's folder, and the DNL, INL and missing codes are printed.

The conversion bench `convert` (`sarbench/convert.py`) runs the same block simulations, through
the same functions, side by side with its trim and its two runs of transistor conversions, in
four ngspice threads in all. The model then converts the same eight inputs at the trim code that
the bench found, with its noise off, because ngspice transients carry no device noise. The bench
prints each input's model code, its residue from the transistors and from the model, and their
difference, then `agreement_lsb` (the largest code difference) and
`max_residue_difference_lsb`.

```
signoff sim signoff/sar_adc.toml convert --corner tt
signoff sim signoff/sar_adc.toml model --corner tt
make datasheet-plots
```

The last command draws the datasheet's plots from the model records of the last `signoff run`.

## Logic layout

The SAR logic is placed and routed by the stock OpenROAD flow scripts (ORFS) for sky130hd, from
the RTL through the flow's own Yosys synthesis to a routed, filled GDS. The design files are
`flow/config.mk` and the constraints `flow/sar_logic.sdc`. The block holds about 120 cells besides
taps and fillers, 22 of them flip-flops, on a die of 61 by 61 um. Note that its netlist differs
from the one that `logic/synth.tcl` writes for the SPICE benches, because ORFS synthesises and
buffers the RTL itself.

The command bench `flow` (`sarbench/flow.py`) runs `make finish` and `make drc` of ORFS in the
run's folder (`$SIGNOFF_DIR` under signoff, `build/flow` otherwise), so nothing is written into the
sources. It then times the final database with OpenROAD, one corner per session as sign-off does,
on parasitics extracted afresh with the kit's OpenRCX rules (`flow/timing.tcl`). A run takes about
a minute on two cores. `NUM_CORES` sets the threads, and all cores are used when it is unset:

```
NUM_CORES=2 make flow
```

The flow repairs both corners in one session (CORNERS = slow fast) with a hold margin of 0.1 ns.
At 1.6 V the ss cells are slower at -40 C than at 100 C on this block, so the slow corner is the
cold one.

| corner | Liberty | RC rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

The constraints describe the block's real neighbours. CLK has a period of 1000 ns with 0.1 ns of
uncertainty, and the SDC sets a 5% derate on cells and nets, early and late, which the flow
repairs against as well. Edges are given as the Liberty's 20 to 80% slews, so a linear 5 ns ramp
is 3 ns.

| ports | timing | edge or load |
|---|---|---|
| CLK | 1 MHz, from a source behind 50 Ohm | 1.2 ns |
| RST_N, START, TEST, TCODE[7:0] | from the tester, changing 0 to 50 ns after CLK falls | 3 ns |
| DEC | from the latch, changing 1 to 300 ns after CLK falls | 1 ns |
| SAMPLE, CMPCLK, BP_N[8:0] | settled 300 ns before CLK falls, no hold requirement | 20 fF |
| D[7:0], DONE | settled 100 ns before the next rising CLK edge, hold 0 ns | 50 fF |

CMPCLK is CLK gated by idle, and only its enable is timed. OpenSTA infers no gating check on the
NOR, because no register takes CMPCLK, so the glitch-free gating rests on the RTL, which changes
idle only while CLK is high.

The bench prints five figures:

| figure | meaning |
|---|---|
| violations | routing DRC (`5_route_drc.rpt`), violating antenna nets (`drt_antennas.log`), placement violations after filling, and KLayout DRC items (`6_drc.lyrdb`) |
| setup_slack_slow_ns, hold_slack_slow_ns | worst setup (and recovery) and hold (and removal) slack at the slow corner |
| setup_slack_fast_ns, hold_slack_fast_ns | the same at the fast corner |

Each report must exist and parse, and the routing and antenna reports must agree with the counts
in the stage's metrics. A failed or timed-out flow, an unread report or a driver without
parasitics fails the bench.

The flow's `make lvs` is left out because it fails as installed, where KLayout cannot read a
device value in the platform's CDL. The tester's 3 ns edges also exceed the Liberty's 1.5 ns limit
at the 11 input buffers, which the flow's final report lists as max-slew violations. They are the
interface's own edges, not a layout error, and they are not counted.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit per block, sar_core and sar_comparator (the schematics of two drawn cells that hold two blocks each), sar_afe (analog top) and sar_adc (product top) |
| layout/ | Magic scripts that draw sar_core, sar_comparator, sar_threshold and sar_bias from the PDK's device generators |
| rtl/ | SAR logic in SystemVerilog |
| logic/ | Yosys synthesis to sky130_fd_sc_hd and the SPICE netlist writer |
| model/ | real-number model of the analog top and its Icarus bench |
| flow/ | OpenROAD flow configuration of the logic, its constraints and the timing script of the flow bench |
| scripts/ | generators of the DAC netlist, the threshold ladder and the bench time-step guards, and the datasheet plots |
| benches/ | ngspice decks, the Icarus benches and d_cosim wrapper of the logic, and block characterisation outside CI |
| sarbench/ | measurement and trim procedures of the command benches, the runner of the logic benches and the flow bench, in Python |
| signoff/ | sign-off configuration, the limits of the specification, and the pending list |
| tests/ | pytest tests and planted faults |
| doc/ | datasheet, design review table, design notes and characterisation records |

`spice/sar_cdac.spice` and `spice/sar_threshold.spice` are generated by `scripts/gen_cdac.py` and
`scripts/gen_threshold.py`, and `make` checks that the committed files equal what the scripts
type out.
