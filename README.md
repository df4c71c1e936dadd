# 8-bit SAR ADC on SKY130

An 8-bit, 10 kS/s successive-approximation ADC for the diagnostic monitor of an optical-link
transceiver, on the SkyWater SKY130 PDK. It converts 0 to 1.2 V, driven through 10 kOhm, against
a 1.2 V reference, from a 1.62 to 1.98 V supply over -40 to 125 C, with one production trim of
the comparator offset at 27 C. One LSB is 4.6875 mV.

The input is sampled onto the top plate of a 256-unit MIM capacitor DAC through a CMOS
transmission gate whose half-width dummies switch on the opposite phase and take back the
channel charge. The top plate is compared with a trimmed threshold near VREF/2 by a preamplifier
and a StrongARM latch, and the SAR logic steps the DAC bottom plates through a binary search.

```
 VIN ──10k── sar_sampler (TG + half-width dummies) ──┬── TOP ──► sar_preamp ─► sar_latch ─► DEC ──┐
                                                     │               ▲                            │
                sar_cdac (256 units, 9 drivers) ─────┘              VTH ◄── sar_threshold         │
                        ▲ BP_N[8:0]                                  ▲ TRIM[5:0]                  │
                        └───────────── SAMPLE, CMPCLK ◄── sar_logic ◄── CLK START TEST TCODE ◄────┘
 sar_bias (beta multiplier with start-up) ──► preamp tail
```

## Results

Every figure below comes from the schematic (first-cut transistors with estimated wire loads,
no layout yet) and from the sign-off run named in the last column. The logic is the synthesised
sky130_fd_sc_hd netlist in convert_tt and power, and its RTL joined through ngspice d_cosim in the
other whole-converter benches.

| row of the specification | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| conversion_typical, code error after endpoint correction | 1 LSB | 0.43 | | | convert_tt |
| conversion, after the production trim | 1 LSB | 0.43 | 0.56 | 0.56 | convert |
| gain error before endpoint correction (goal) | | 1.62% | 0.81% | 1.62% | convert |
| factor a = C_dac / (C_dac + C_p), smallest over the inputs | | 0.986 | 0.988 | 0.982 | hold |
| held_error, pedestal and droop | 2 mV | 0.43 | 0.28 | 0.67 | hold |
| offset after trim, worst of 20 mismatch samples | 0.5 LSB | 0.086 | 0.246 | 0.98, missed | trim |
| offset before trim, 20 mismatch samples (goal) | | -3.9 to 1.7 LSB | -3.9 to 1.8 LSB | -4.4 to 2.2 LSB | trim |
| trim_step, at -40, 27 and 125 C | 0.6 to 1.0 mV | 0.795 to 0.801 | 0.793 to 0.801 | 0.796 to 0.804 | trim_step |
| trim_step_drift | 7% | 0.52% | 0.59% | 0.67% | trim_step |
| dnl_carries | 0.5 LSB | 0.0011 | 0.0004 | 0.0005 | dnl |
| dnl_carries_mismatch, worst of 20 samples | 0.5 LSB | 0.081 | 0.078 | 0.084 | dnl |
| bias_startup | 50 us | 10.95 | 12.15 | 10.45 | startup |
| power at 10 kS/s | 12 uW | 4.69 | | | power |
| sndr, sndr_stretch, model_agreement | 45 dB, 47 dB, 1 LSB | not built | | | model |
| logic_bench, logic_reset, flow and slack rows | | not built | | | logic, reset, flow |

The figures come from `signoff sim signoff/sar_adc.toml BENCH --corner CORNER` runs of the
current design (with `--samples 20` for the mismatch rows), made on 2026-12-25. The conversion
codes at tt are 2, 38, 73, 110, 145, 182, 217 and 253 for the inputs centred on codes 4, 39,
74, 110, 145, 181, 216 and 251, with the logic as transistors in convert_tt and as RTL in
convert. Power is 3.98 uW from VDD and 0.71 uW from VREF.

The sign-off run draws the offset row's 20 mismatch samples at tt only, where the row is met.
Run with 20 samples at ff_hot, the offset after trim misses the limit, because the comparator
offset drifts by up to 4.6 mV between the trim at 1.8 V and 27 C and that corner. This miss is
a row of the pending list, and the cause and the attempts so far are in the design note
"Offset after trim missed at ff_hot".

Rows that are not met yet, and the parts of the specification that are not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.

## Usage

Convert the eight test inputs at the typical corner and print the codes (about 20 minutes, since
the logic runs as transistors):

```
make convert
```

Run what CI runs, from a clean clone (installs its Debian packages, builds everything, runs the
pytest tests and the whole sign-off, and prints the pending list):

```
.ci/run
```

Its test command is `make ci`. The build needs ngspice, Icarus Verilog, Yosys and the sky130A PDK
under `$PDK_ROOT`, and Python packages from `requirements.txt`, which the Makefile installs into
`build/venv`.

The sign-off is made by `signoff`, a tool this project needs and does not contain. It runs the
benches of `signoff/sar_adc.toml` at every corner and holds each figure to the specification's
limits. Only `SIGNOFF PASS`, its last line, is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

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

## Test mode

With TEST high when a START is accepted, the input is held for as long as START stays high and
the DAC follows TCODE, registered at every rising CLK edge. The comparator decides once per cycle
and DEC carries the decision. DONE is low during the hold and rises when it ends, three CLK edges
after START falls. D keeps the result of the last normal conversion.

The top plate sits at VIN - a (TCODE LSB - VREF/2), with a near 0.985. A code that takes this
outside 0 to 1.2 V forward-biases the junctions on the top plate and spoils the held charge.
After such a code, the decisions of the same hold are not valid, and a new START is needed
before further decisions are used. For example, with VIN = 0.02 V, code 255 would put the top
plate near -0.56 V. The production trim holds VIN near VREF/2 and forces code 128, which is safe.

## Production trim

The trim is searched once at 1.8 V and 27 C in test mode, with TCODE = 128 and VIN half a trim
step above VREF/2, so that the search rounds to the nearest code. A binary search from the MSB
finds the highest TRIM at which DEC is still 1. In production each step takes the majority of
15 decisions, because comparator noise is comparable to a trim step. ngspice devices are silent
in transient, so the benches take one decision a step. The procedure is `sarbench/trim.py`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit per block, sar_afe (analog top) and sar_adc (product top) |
| rtl/ | SAR logic in SystemVerilog |
| logic/ | Yosys synthesis to sky130_fd_sc_hd and the SPICE netlist writer |
| scripts/ | generators of the DAC netlist, the threshold ladder and the bench time-step guards |
| benches/ | ngspice decks, the d_cosim wrapper of the logic, and block characterisation outside CI |
| sarbench/ | measurement and trim procedures of the command benches, in Python |
| signoff/ | sign-off configuration, the limits of the specification, and the pending list |
| tests/ | pytest tests, the logic testbench, and planted faults |
| doc/ | design review table, design notes and characterisation records |

`spice/sar_cdac.spice` and `spice/sar_threshold.spice` are generated by `scripts/gen_cdac.py` and
`scripts/gen_threshold.py`, and `make` checks that the committed files equal what the scripts
type out.
