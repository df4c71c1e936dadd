# Block benches at the crossings

The specification's corners pair slow devices with cold and low supply (ss_cold) and fast devices
with heat and high supply (ff_hot). A block can fail between them, where a fast device meets a low
supply, where the NMOS and PMOS are skewed, or where the resistors and capacitors go the other way
from the transistors. Before the corners count as closed, the shortest bench of each block is run
once at these crossings, outside CI. The corners are in benches/crossings.toml, a configuration
for `signoff sim` only, which judges no row.

| corner | process | VDD (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot_low_supply | ff | 1.62 | 125 | low |
| sf_cold | sf | 1.62 | -40 | typical |
| fs_hot | fs | 1.62 | 125 | typical |
| ss_cold_passives_low | ss | 1.62 | -40 | low |
| ff_hot_passives_high | ff | 1.98 | 125 | high |

ss_cold is the specification's own corner, and is repeated so that the table reads against it.
The skewed corners take the temperature that hurts them most. With sf at -40 C the sampler's NMOS,
which carries the lower half of the input range, is at its weakest, and with fs at 125 C the NMOS
leaks most in hold. Both run at 1.62 V, where the gate drive is smallest. The two passive crossings
keep the supply and temperature of their process corner and swap its res and cap.

## Benches

| block | bench | view |
|---|---|---|
| sampler | benches/sampler_sweep.sp | schematic of sar_sampler for the gate resistance and the hold leakage; the tracking time constant through sar_afe, with the extracted core |
| threshold ladder | benches/threshold.sp | schematic |
| bias | benches/startup.sp | schematic of sar_bias, loaded by sar_preamp |
| DAC | benches/hold.sp | extracted core (sampler, array and drivers) with the schematics of the threshold, bias, preamp and latch |
| comparator | benches/comparator.sp | schematic of sar_preamp, sar_latch, sar_bias and sar_threshold |

The drawn core is listed in benches/crossings.toml with its layout and a capacitance-only
extraction, as in the converter's own configuration, so every bench that instantiates
sar_core or sar_afe simulates the extracted core. The sampler bench also instantiates sar_sampler
alone, which is still its schematic, now without estimated wire loads.

The DAC has no bench of its own that is short. The dnl bench needs the whole converter with its
comparator, while hold.sp steps the bottom plates of the core through a conversion, with the
preamp's input switches held in their tracking state, in about a minute per corner.

The comparator bench drives TOP through 10 kOhm with 3.9 pF of MIM on it, as the array would, and
SAMPLE and CMPCLK as the logic does in a conversion: the input is held at 0.5 us and CMPCLK rises
at 1 us. It reads the operating point while tracking, the gain from TOP to the latch inputs in an
AC run with the join closed, and the trip point by bisection over +-20 mV in 12 single decisions,
each a transient from the tracking state through the hold. A last decision 0.47 mV (0.1 LSB)
above the trip gives the decision time, from CMPCLK to DEC at VDD/2, and the times after SAMPLE
falls at which the reset opens, INP leaves VTH and INP joins TOP (gate edges at VDD/2). break_ns
is the time from INP leaving VTH to INP joining TOP, which must stay positive, and vth_kick_uv is
how far VTH has moved from its tracking value when CMPCLK rises. The step guard holds the step to
100 ps for 20 ns after CMPCLK rises, every decision must be resolved by then, and elsewhere
ngspice takes long steps with reltol at 1e-4 (see "StrongARM decisions need a 50 ps time step").
A run takes about a minute.

`make crossings` runs every bench of the table at every crossing, two runs at a time, and writes
build/crossings/table.md with the figures below and their budgets (the specification's trim step,
the rest from SAR ADC architecture, Blocks and Budgets). A figure outside its budget, or one that a
run did not print, fails the target. `CROSSING_BENCHES` picks fewer benches.

## Results

The sampler, bias, DAC and comparator figures come from `make crossings
CROSSING_BENCHES="sampler_sweep startup hold comparator"`, which runs `signoff sim
benches/crossings.toml sampler_sweep startup hold comparator --corner
ss_cold,ff_hot_low_supply,sf_cold,fs_hot,ss_cold_passives_low,ff_hot_passives_high -j 2 --out
build/crossings/run`. The threshold figures come from the earlier `make crossings
CROSSING_BENCHES="sampler_sweep threshold"`, from the schematic. The threshold was not run again,
because neither sar_threshold nor its bench has changed since. The sampler was, because the core
replaced its schematic inside sar_afe and the sampler lost its wire loads. Its gate resistance and
leakage come out exactly as before, since both are DC sweeps, while the tracking time constant
now sees the extracted core and the new preamp.

| block | figure | budget | view | ss_cold | ff_hot_low_supply | sf_cold | fs_hot | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|---|---|
| sampler | longest tracking time constant (us) | at most 0.5 | extracted | 0.174 | 0.064 | 0.131 | 0.078 | 0.126 | 0.081 |
| sampler | largest gate resistance (kOhm) | | schematic | 25.0 | 7.41 | 23.0 | 7.95 | 25.0 | 5.83 |
| sampler | largest hold leakage into TOP (pA) | at most 400 | schematic | 1.26 | 110 | 1.26 | 386 | 1.26 | 22.8 |
| threshold ladder | trim step (mV) | 0.6 to 1.0 | schematic | 0.801 | 0.797 | 0.802 | 0.795 | 0.804 | 0.794 |
| threshold ladder | ladder current (uA) | at most 0.6 | schematic | 0.495 | 0.599 | 0.561 | 0.514 | **0.662** | 0.449 |
| threshold ladder | settling to 0.1 LSB (us) | at most 20 | schematic | 14.3 | 9.20 | 10.7 | 12.8 | 8.74 | 14.5 |
| threshold ladder | kick from the preamp load (uV) | at most 470 | schematic | 14.6 | 36.3 | 17.4 | 36.5 | 18.8 | 25.5 |
| threshold ladder | leakage shift across the tree (uV) | at most 230 | schematic | 0.0006 | 0.25 | 0.0003 | 0.38 | 0.0006 | 0.14 |
| threshold ladder | VTH at TRIM = 32 minus VREF/2 (uV) | | schematic | 0.07 | 27.9 | 0.06 | 32.6 | 0.05 | 37.8 |
| bias | start-up settling (us) | at most 50 | schematic | 12.8 | 10.5 | 12.0 | 10.8 | 11.0 | 10.7 |
| bias | start-up branch (% of the reference current) | at most 2 | schematic | 0.0006 | 0.0036 | 0.0005 | 0.0042 | 0.0004 | 0.0048 |
| bias | bias current (uA) | at most 1.3 | schematic | 0.351 | 0.720 | 0.397 | 0.618 | 0.475 | 0.550 |
| DAC | largest held error (mV) | at most 2 | extracted | 0.206 | 0.759 | 0.245 | 0.841 | 0.296 | 0.431 |
| DAC | largest pedestal (mV) | at most 0.5 | extracted | 0.207 | **0.698** | 0.248 | **0.600** | 0.301 | 0.466 |
| comparator | tail current (uA) | | schematic | 0.867 | 1.793 | 0.978 | 1.542 | 1.171 | 1.373 |
| comparator | tail headroom, VDD - V(TAIL) (V) | at least 0.2 | schematic | 0.354 | 0.767 | 0.306 | 0.822 | 0.341 | 1.094 |
| comparator | pair Vsd (V) | | schematic | 0.216 | 0.371 | 0.250 | 0.324 | 0.204 | 0.434 |
| comparator | cascode Vsd (V) | | schematic | 0.567 | 0.121 | 0.624 | 0.071 | 0.581 | 0.106 |
| comparator | preamp output common mode (V) | | schematic | 0.483 | 0.361 | 0.440 | 0.402 | 0.494 | 0.347 |
| comparator | reset level of the latch inputs (V) | | schematic | 0.81 | 0.81 | 0.81 | 0.81 | 0.81 | 0.99 |
| comparator | gain to the latch inputs | at least 10 | schematic | 10.89 | 12.52 | 11.02 | 10.60 | 10.69 | 13.16 |
| comparator | bandwidth (MHz) | | schematic | 1.88 | 3.04 | 2.31 | 2.66 | 2.96 | 1.99 |
| comparator | trip point, no mismatch (mV) | | schematic | 0.015 | -0.015 | -0.015 | -0.015 | -0.005 | -0.073 |
| comparator | decision time, +0.1 LSB (ns) | at most 250 | schematic | 5.62 | 5.12 | 4.79 | 5.68 | 5.82 | 4.17 |
| comparator | reset opens after SAMPLE falls (ns) | | schematic | 10.4 | 5.3 | 8.6 | 6.5 | 8.3 | 4.2 |
| comparator | INP leaves VTH (ns) | | schematic | 20.0 | 10.3 | 16.1 | 12.8 | 15.8 | 8.2 |
| comparator | INP joins TOP (ns) | | schematic | 29.2 | 15.4 | 23.8 | 18.9 | 23.0 | 12.3 |
| comparator | break before the join (ns) | at least 0 | schematic | 9.3 | 5.1 | 7.7 | 6.1 | 7.2 | 4.1 |
| comparator | VTH moved at the decision (uV) | at most 470 | schematic | 10.7 | 19.4 | 21.7 | 13.0 | 7.0 | 81.6 |

The search leaves the trip point within 0.005 mV of where the decision turns, so at every crossing
but ff_hot_passives_high the trip point is within 0.02 mV of zero. At tt the same comparator bench (`signoff sim benches/characterisation.toml comparator
--corner tt`, schematic) gives a tail current of 1.245 uA, 0.697 V of tail headroom, a gain of
12.65 with a bandwidth of 2.28 MHz, a trip point of -0.034 mV, a decision time of 4.40 ns, a break
of 4.8 ns and a VTH shift of 39.7 uV.

## Misses and margins

The pedestal of the drawn core is over its 0.5 mV budget at ff_hot_low_supply (0.698 mV) and
fs_hot (0.600 mV), in both cases at the top input (code 251). It rises with the input at the hot
crossings, from about -0.2 mV at code 4, and stays within 0.31 mV at the cold ones. The held error
stays under the specification's 2 mV everywhere, at most 0.841 mV at fs_hot. The same bench at the
specification's corners (`signoff sim signoff/sar_adc.toml hold --corner ff_hot,tt`, extracted
core) gives 0.642 mV at ff_hot and 0.353 mV at tt, so the miss is not only a crossing effect. The
pedestal is already on TOP 20 ns after the hold edge, so it is charge from the gate turning off
rather than droop. This is the pattern that the sampler schematic showed before the core was
drawn, and it is followed up in "Sampler: pedestal over budget when hot". The core was not
changed.

The ladder draws 0.662 uA at ss_cold_passives_low, over its 0.6 uA budget (see "Threshold ladder:
current over budget at ss, -40 C with low resistors"). No row of the specification is missed, and
the ladder was not changed.

The comparator meets its budgets at every crossing, but with little room on the gain: 10.60 at
fs_hot and 10.69 at ss_cold_passives_low against at least 10. At fs_hot and at the two ff
crossings the cascodes keep only 71 to 121 mV across them, two to four thermal voltages at 125 C,
while the cold crossings leave 0.57 to 0.62 V. The phases after the hold keep their order at every
crossing, with at least 4.1 ns between INP leaving VTH and joining TOP, and the decision takes at
most 5.8 ns, well inside the 20 ns of the step guard.

The sampler's hold leakage reaches 386 pA at fs_hot and 110 pA at ff_hot_low_supply, both at
VIN = 1.2 V, against a budget of 400 pA that covers every leakage path of TOP. It is set by the
supply: in hold the PMOS gate sits at VDD, so at 1.62 V and a 1.2 V input it is held off by only
0.42 V. At fs_hot with the supply raised (`signoff sim benches/crossings.toml sampler_sweep
--corner fs_hot --at vdd=1.8,1.98 -j 2`, schematic, run before the core was drawn) it was 10 pA
at 1.8 V and 13 pA at 1.98 V.

Everything else is inside its budget at every crossing. The longest tracking time constant is
0.174 us at ss_cold, against 0.163 us with the sampler and DAC schematics. The bias settles within
12.8 us, and its start-up branch draws less than 0.005% of the reference current.
