# Comparator characterisation

The comparator is a continuous preamplifier followed by a clocked latch. In sar_preamp a pfet_01v8_lvt pair (W = 11.5 um, L = 0.35 um) takes 1.25 uA from five copies of the bias unit device. Gate-grounded pfet_01v8 cascodes keep the short pair at a fixed drain voltage, and four long nfet_01v8 devices in series per side, with their gates on VDD, act as load resistors of about 0.55 MOhm. In sar_latch a PMOS-input StrongARM latch evaluates while CMPCLK is high. Two inverters copy its outputs into a NAND set-reset latch that holds DEC while CMPCLK is low, and an inverter drives the DEC pin.

The PMOS latch inputs suit the low output common mode of the preamp (0.34 to 0.40 V). The isolation inverters are in the same state whenever the StrongARM regenerates, so the state of the set-reset latch puts almost no imbalance on the latch nodes.

## Results at the corners

All figures come from the schematic, from `benches/comparator.sp` run with `signoff sim` at each corner (commands below). The decision time runs from CMPCLK crossing VDD/2 to DEC crossing VDD/2, for 0.47 mV (0.1 LSB) on either side of the trip point found by the same bench. Each decision starts from the opposite DEC and is followed by two more cycles in which DEC must hold.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamp gain at INP = 0.6 V | 6.19 | 7.53 | 5.66 |
| incremental gain at INP = 0.55 V | 5.58 | 7.98 | 3.81 |
| incremental gain at INP = 0.65 V | 6.12 | 8.68 | 4.58 |
| tail current (uA) | 1.247 | 1.237 | 1.254 |
| tail headroom, VDD - V(TAIL) (V) | 0.813 | 0.443 | 1.230 |
| preamp output common mode (V) | 0.339 | 0.336 | 0.398 |
| trip point, no mismatch (mV) | -0.013 | -0.001 | -0.052 |
| decision time, +0.47 mV (ns) | 1.85 | 4.59 | 1.10 |
| decision time, -0.47 mV (ns) | 1.77 | 4.50 | 1.03 |
| supply current, preamp and latch at 1 MHz (uA) | 1.298 | 1.277 | 1.352 |
| latch power at 1 MHz (uW) | 0.093 | 0.066 | 0.194 |

Within the linear range the incremental gain compresses towards 0.55 V at ff_hot, to 3.8, because the pair is in weak inversion and its drain has only about 0.2 V of headroom there. The sign stays right well beyond that range (see below). The latch power at ff_hot is mostly leakage.

## Sign over the input range

`benches/comparator_sweep.sp` sweeps INP from 0 to 1.2 V in 5 mV steps with INN at 0.6 V and counts the points more than 2 mV from 0.6 V where V(OUTP) - V(OUTN) has the wrong sign. It then takes one latch decision at INP = 0, 0.1, 0.3, 0.5, 0.55, 0.65, 0.7, 0.9, 1.1 and 1.2 V, each starting from the opposite DEC.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamp sign errors | 0 | 0 | 0 |
| smallest V(OUTP) - V(OUTN) for INP in 0.65 to 1.2 V (mV) | 310.6 | 393.2 | 262.3 |
| largest V(OUTP) - V(OUTN) for INP in 0 to 0.55 V (mV) | -324.8 | -419.8 | -263.3 |
| latch decision errors | 0 | 0 | 0 |

## Noise estimate

ngspice devices are silent in transient, so the noise is an estimate from `.noise` with the sparse solver (`benches/comparator_noise.sp`). The preamp output, loaded by the latch in its reset state, is integrated from 100 Hz to 10 GHz and divided by the low-frequency gain. The pair's channel noise dominates. The latch's own noise is not included.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamp bandwidth (MHz) | 3.57 | 3.43 | 3.40 |
| input-referred noise, 100 Hz to 10 GHz (uV rms, estimate) | 175 | 137 | 216 |
| the same in LSB (estimate) | 0.037 | 0.029 | 0.046 |
| input-referred noise, 10 kHz to 10 GHz (uV rms, estimate) | 174 | 136 | 216 |

Note that the deck sets `sqrnoise`, so that `onoise_total` is in V^2. Without it ngspice gives the total already as an rms voltage, and a first run that took its square root read 5.3 mV.

## Mismatch at tt

The mismatch run (command below) gave these spreads over its five fixed-seed samples. Both 0.1 LSB decisions were right in every sample, because the bench searches each sample's own trip point first.

| figure | smallest | largest | sigma of 5 |
|---|---|---|---|
| preamp offset (mV) | -15.15 | 7.49 | 8.9 |
| comparator trip point (mV) | -13.19 | 5.77 | 7.6 |
| preamp gain | 5.84 | 7.53 | 0.74 |
| tail current (uA) | 1.181 | 1.465 | 0.123 |
| decision time, +0.47 mV (ns) | 1.77 | 1.95 | 0.08 |
| latch power (uW) | 0.091 | 0.095 | 0.001 |

The offset is well above the 4 mV sigma of the preamp budget. The reason and the options are in the note on the preamp offset. The tail current spread comes from the single diode-connected unit device that makes VBP in the bench.

## Recovery after large inputs

`benches/comparator_recovery.sp` steps INP through its 10 kOhm source at the falling CMPCLK edges, where the converter switches its DAC: 0.3 V below the trip point, then 0.47 mV above it, then 0.3 V above, then 0.47 mV below. Each 0.1 LSB decision therefore follows a large opposite one, with its kickback, after 500 ns of reset.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong decisions of the four | 0 | 0 | 0 |
| decision time, +0.47 mV after -0.3 V (ns) | 1.84 | 4.58 | 1.10 |
| decision time, -0.47 mV after +0.3 V (ns) | 1.77 | 4.49 | 1.03 |

The decision times equal those of the DC bench, so the preamp has fully recovered by the next decision.

## How the figures were made

Every transient with a decision in it limits the time step to 50 ps. The reason is in the note on the latch time step. The runs used a throw-away configuration, build/dev/comparator/x.toml, that includes the project's limits, lists sar_preamp and sar_latch with `schematic = "spice/{cell}.spice"`, and has one `[[bench]]` entry per deck. It was copied once per corner (x_tt.toml, x_ss_cold.toml, x_ff_hot.toml), so that two corners could run at once without sharing an output folder. From the project root, for each CORNER of tt, ss_cold and ff_hot:

```
signoff sim build/dev/comparator/x_CORNER.toml comparator --corner CORNER
signoff sim build/dev/comparator/x_CORNER.toml comparator_sweep --corner CORNER
signoff sim build/dev/comparator/x_CORNER.toml comparator_noise --corner CORNER
signoff sim build/dev/comparator/x_CORNER.toml comparator_recovery --corner CORNER
```

and once for the mismatch samples:

```
signoff sim build/dev/comparator/x_mc.toml comparator --corner tt --samples 5 -j 2
```

The main bench takes about 20 s per corner, and the five samples about 70 s on two cores.

## Not run

The crossings (ss at -40 C and 1.62 V, ff at 125 C and 1.62 V, sf and fs) have not been run. At ff, 125 C and 1.62 V the load resistance rises with the lower gate drive, so the output common mode and the squeeze on the cascodes will be worse than at ff_hot, and that case must be checked first. The comparator has not been run with the real sar_bias, nor inside sar_afe, nor with the mismatch samples at ss_cold or ff_hot. The latch noise and the kickback onto a real TOP node with the DAC attached have not been simulated.
