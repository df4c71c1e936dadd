# Comparator characterisation

This record describes the first comparator, before offset storage. The comparator with offset storage that replaced it is described in "Comparator with output offset storage".

The comparator is a continuous preamplifier followed by a clocked latch. In sar_preamp a pfet_01v8_lvt pair (W = 11.5 um, L = 0.35 um) takes its tail current from five copies of the bias unit device. Gate-grounded pfet_01v8 cascodes keep the short pair at a fixed drain voltage. Each side is loaded by eight res_high_po segments in series (W = 1 um, L = 218 um, the unit of the bias resistor), about 570 kOhm at tt. In sar_latch a PMOS-input StrongARM latch evaluates while CMPCLK is high. Two inverters copy its outputs into a NAND set-reset latch that holds DEC while CMPCLK is low, and an inverter drives the DEC pin.

In the converter the tail is five times the beta-multiplier current of sar_bias, which is n Vt ln(8) over the bias resistor. The loads are twice that resistor, so the output common mode is five times the drop across it (71 mV at tt, hence 0.355 V) and is roughly proportional to absolute temperature. The gain and the output common mode therefore follow the ratio of two matched resistors and not their absolute value. The earlier loads, long nfet_01v8 devices with their gates on VDD, collapsed at 125 C and low supply (see "Preamp outputs stuck high when hot at low supply").

The PMOS latch inputs suit the low output common mode of the preamp, 0.33 to 0.42 V in the benches below and 0.27 to 0.48 V with sar_bias. The isolation inverters are in the same state whenever the StrongARM regenerates, so the state of the set-reset latch puts almost no imbalance on the latch nodes.

## Bias in the benches

Every comparator bench feeds VBP from a fixed 0.25 uA into one diode-connected unit device, not from sar_bias. The tail therefore stays near 1.25 uA at every condition, while sar_bias gives 0.87 uA at ss_cold and 1.85 uA at ff_hot. With the fixed current the output common mode follows the resistor corner and the temperature coefficient of the poly instead, so it is too high at ss_cold (0.385 V against 0.271 V) and too low at the hot ff conditions (0.33 V against 0.47 to 0.48 V). This matters for the decision time at ss_cold and for the cascode headroom at ff_hot, as noted below. The operating points with sar_bias are in "Preamp outputs stuck high when hot at low supply".

## Results at the corners

All figures come from the schematic, from the comparator bench (`benches/comparator.sp`) run with `signoff sim` at each condition (commands below). The last two columns are the hot low-supply conditions: ss_cold with the temperature raised to 125 C, and ff_hot with VDD lowered to 1.62 V. The decision time runs from CMPCLK crossing VDD/2 to DEC crossing VDD/2, for 0.47 mV (0.1 LSB) on either side of the trip point found by the same bench. Each decision starts from the opposite DEC and is followed by two more cycles in which DEC must hold. The pair and cascode voltages were read from the operating point (INP = INN = 0.6 V) that the same run prints into its log.

| figure | tt | ss_cold | ff_hot | ss_cold at 125 C | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| preamp gain at INP = 0.6 V | 5.36 | 6.52 | 4.29 | 5.69 | 4.00 |
| incremental gain at INP = 0.55 V | 4.56 | 5.47 | 3.59 | 4.66 | 3.24 |
| incremental gain at INP = 0.65 V | 4.96 | 5.80 | 3.92 | 5.03 | 3.74 |
| tail current (uA) | 1.247 | 1.237 | 1.254 | 1.247 | 1.250 |
| tail headroom, VDD - V(TAIL) (V) | 0.813 | 0.443 | 1.231 | 0.732 | 0.911 |
| preamp output common mode (V) | 0.355 | 0.385 | 0.327 | 0.424 | 0.326 |
| pair Vsd, V(TAIL) - V(CASN) (V) | 0.187 | 0.189 | 0.208 | 0.219 | 0.168 |
| cascode Vsd, V(CASN) - V(OUTN) (V) | 0.445 | 0.603 | 0.214 | 0.244 | 0.215 |
| trip point, no mismatch (mV) | -0.013 | -0.001 | -0.074 | -0.011 | -0.038 |
| decision time, +0.47 mV (ns) | 1.89 | 5.49 | 1.09 | 3.11 | 1.88 |
| decision time, -0.47 mV (ns) | 1.82 | 5.39 | 1.01 | 3.00 | 1.77 |
| supply current, preamp and latch at 1 MHz (uA) | 1.298 | 1.277 | 1.353 | 1.296 | 1.316 |
| latch power at 1 MHz (uW) | 0.093 | 0.065 | 0.196 | 0.078 | 0.107 |

Every run passed its own check that DEC holds both decisions. The gain is below 5 at ff_hot and at ff_hot with 1.62 V, where the weak-inversion pair has the least gm for its current and the low resistor corner applies. Within the linear range the incremental gain compresses towards INP = 0.55 V, to 3.2 at ff_hot with 1.62 V, because the side that takes more current has less voltage across its pair and cascode. The sign stays right well beyond that range (see below). The latch power at ff_hot is mostly leakage.

The decision time at ss_cold is 5.49 ns, against 4.59 ns with the NMOS loads. The fixed bench current puts the output common mode at 0.385 V there, against 0.336 V before, which leaves the PMOS latch inputs less overdrive. With sar_bias the common mode at ss_cold is 0.271 V, so the bench should be pessimistic here, but the comparator has not been run with sar_bias.

The cascodes keep 0.21 V or more in every bench condition. With sar_bias the output common mode at 125 C rises to 0.47 to 0.48 V and an operating point of sar_bias with the preamp leaves only 0.12 V across each cascode at ff_hot and 0.13 V at ff_hot with 1.62 V, and 0.14 V across the pair at the latter. That is about four thermal voltages at 125 C, the edge of saturation in weak inversion. The gain there is still 4.4 and 3.9.

## Sign over the input range

`benches/comparator_sweep.sp` sweeps INP from 0 to 1.2 V in 5 mV steps with INN at 0.6 V and counts the points more than 2 mV from 0.6 V where V(OUTP) - V(OUTN) has the wrong sign. It then takes one latch decision at INP = 0, 0.1, 0.3, 0.5, 0.55, 0.65, 0.7, 0.9, 1.1 and 1.2 V, each starting from the opposite DEC. The figures come from the schematic, from that bench run at each condition.

| figure | tt | ss_cold | ff_hot | ss_cold at 125 C | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| preamp sign errors | 0 | 0 | 0 | 0 | 0 |
| smallest V(OUTP) - V(OUTN) for INP in 0.65 to 1.2 V (mV) | 263.0 | 315.6 | 209.7 | 275.1 | 197.8 |
| largest V(OUTP) - V(OUTN) for INP in 0 to 0.55 V (mV) | -274.7 | -333.1 | -218.8 | -288.8 | -201.0 |
| latch decision errors | 0 | 0 | 0 | 0 | 0 |

## Noise estimate

ngspice devices are silent in transient, so the noise is an estimate from `.noise` with the sparse solver (`benches/comparator_noise.sp`). The preamp output, loaded by the latch in its reset state, is integrated from 100 Hz to 10 GHz and divided by the low-frequency gain. The latch's own noise is not included. The figures come from the schematic, from that bench run at each condition.

| figure | tt | ss_cold | ff_hot | ss_cold at 125 C | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| preamp bandwidth (MHz) | 3.90 | 2.96 | 5.34 | 2.74 | 5.37 |
| input-referred noise, 100 Hz to 10 GHz (uV rms, estimate) | 202 | 142 | 303 | 209 | 318 |
| the same in LSB (estimate) | 0.043 | 0.030 | 0.065 | 0.044 | 0.068 |
| input-referred noise, 10 kHz to 10 GHz (uV rms, estimate) | 201 | 140 | 302 | 208 | 318 |

The bandwidth follows the capacitance corner of the kit (cap high at ss_cold, low at ff_hot), which suggests that the output pole is set largely by the poly loads' own capacitance to the substrate. The noise is highest at the hot ff conditions, where the gain is lowest and the bandwidth widest. Even there it stays below 0.07 LSB.

Note that the deck sets `sqrnoise`, so that `onoise_total` is in V^2. Without it ngspice gives the total already as an rms voltage, and a first run that took its square root read 5.3 mV.

## Mismatch at tt

The mismatch run (command below) gave these spreads over its five fixed-seed samples, from the schematic. Both 0.1 LSB decisions were right in every sample, because the bench searches each sample's own trip point first.

| figure | smallest | largest | sigma of 5 |
|---|---|---|---|
| preamp offset (mV) | -14.99 | 7.48 | 8.9 |
| comparator trip point (mV) | -13.61 | 9.79 | 10.1 |
| preamp gain | 5.17 | 5.90 | 0.33 |
| tail current (uA) | 1.181 | 1.465 | 0.123 |
| decision time, +0.47 mV (ns) | 1.79 | 2.06 | 0.11 |
| latch power (uW) | 0.092 | 0.094 | 0.001 |

At both extremes the preamp offsets are within 0.2 mV of those of the NMOS-loaded preamp, and the tail currents are the same to three decimals. The trip points spread more (sigma 10.1 mV against 7.6 mV). The difference between trip point and preamp offset is 1.2 to 2.8 mV in every sample, but in the sample with the largest preamp offset it has changed sign. The loads come after the pair in the netlist and the latch comes after the preamp, so we expect that the latch devices now draw different mismatch values, because the loads are other devices. This was not checked further. The offset is well above the 4 mV sigma of the preamp budget. The reason and the options are in the note on the preamp offset. The tail current spread comes from the single diode-connected unit device that makes VBP in the bench.

## Recovery after large inputs

`benches/comparator_recovery.sp` steps INP through its 10 kOhm source at the falling CMPCLK edges, where the converter switches its DAC: 0.3 V below the trip point, then 0.47 mV above it, then 0.3 V above, then 0.47 mV below. Each 0.1 LSB decision therefore follows a large opposite one, with its kickback, after 500 ns of reset. The figures come from the schematic, from that bench run at each condition.

| figure | tt | ss_cold | ff_hot | ss_cold at 125 C | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| wrong decisions of the four | 0 | 0 | 0 | 0 | 0 |
| decision time, +0.47 mV after -0.3 V (ns) | 1.89 | 5.50 | 1.09 | 3.11 | 1.87 |
| decision time, -0.47 mV after +0.3 V (ns) | 1.82 | 5.41 | 1.01 | 3.01 | 1.77 |

The decision times equal those of the DC bench within 0.02 ns, so the preamp has fully recovered by the next decision even at the narrowest bandwidth (ss_cold at 125 C).

## How the figures were made

Every transient with a decision in it limits the time step to 50 ps. The reason is in the note on the latch time step. The benches are listed in the project's characterisation configuration, benches/characterisation.toml, which includes the project's limits and takes sar_preamp and sar_latch from their schematics. From the project root, for each BENCH of comparator, comparator_sweep, comparator_noise and comparator_recovery:

```
signoff sim benches/characterisation.toml BENCH --corner tt
signoff sim benches/characterisation.toml BENCH --corner ss_cold
signoff sim benches/characterisation.toml BENCH --corner ff_hot
signoff sim benches/characterisation.toml BENCH --corner ss_cold --at temp=125
signoff sim benches/characterisation.toml BENCH --corner ff_hot --at vdd=1.62
```

and once for the mismatch samples:

```
signoff sim benches/characterisation.toml comparator --corner tt --samples 5 -j 1
```

Each run empties build/signoff/characterisation.sim.BENCH before it starts, so the conditions of one bench must run one after another. Two different benches can run at once. The main bench takes 20 to 25 s per condition, the recovery bench about 15 s, the sweep and the noise bench a few seconds, and the five samples about 2 minutes on one core.

The operating points with sar_bias quoted above come from an op deck of sar_bias and sar_preamp with both inputs at 0.6 V, run with `signoff sim` through a scratch configuration, which is not kept.

## Not run

The benches have not been run at ss with 1.98 V and -40 C, at tt with 1.62 V and 125 C, or at the sf and fs corners. The comparator has not been run with the real sar_bias in any transient, so its decision times with the bias's own current (0.87 uA at ss_cold, 1.85 uA at ff_hot) are not known. Only operating points of sar_bias with the preamp exist. It has not been run inside sar_afe, and the mismatch samples have been run only at tt. The latch noise and the kickback onto a real TOP node with the DAC attached have not been simulated. The trim-step bench that first showed the collapse at ss, 1.62 V and 125 C has not been run again with these loads as part of this characterisation.
