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

| block | bench |
|---|---|
| sampler | benches/sampler_sweep.sp |
| threshold ladder | benches/threshold.sp |
| bias | benches/startup.sp |
| DAC | benches/hold.sp |
| preamp and latch | benches/comparator.sp |

The DAC has no bench of its own that is short. The dnl bench needs the whole converter with its
comparator, while hold.sp steps the bottom plates through a conversion with the drivers, the array
and the sampler alone, in about a minute per corner.

`make crossings` runs every bench of the table at every crossing, two runs at a time, and writes
build/crossings/table.md with the figures below and their budgets (the specification's trim step,
the rest from SAR ADC architecture, Blocks and Budgets). A figure outside its budget, or one that a
run did not print, fails the target. `CROSSING_BENCHES` picks fewer benches.

## Results

From the schematic, by `make crossings CROSSING_BENCHES="sampler_sweep threshold"`, which runs
`signoff sim benches/crossings.toml sampler_sweep threshold --corner ss_cold,ff_hot_low_supply,sf_cold,fs_hot,ss_cold_passives_low,ff_hot_passives_high -j 2 --out build/crossings/run`.

| block | figure | budget | ss_cold | ff_hot_low_supply | sf_cold | fs_hot | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|---|
| sampler | longest tracking time constant (us) | at most 0.5 | 0.163 | 0.059 | 0.121 | 0.073 | 0.115 | 0.076 |
| sampler | largest gate resistance (kOhm) | | 25.0 | 7.41 | 23.0 | 7.95 | 25.0 | 5.83 |
| sampler | largest hold leakage into TOP (pA) | at most 400 | 1.26 | 110 | 1.26 | 386 | 1.26 | 22.8 |
| threshold ladder | trim step (mV) | 0.6 to 1.0 | 0.801 | 0.797 | 0.802 | 0.795 | 0.804 | 0.794 |
| threshold ladder | ladder current (uA) | at most 0.6 | 0.495 | 0.599 | 0.561 | 0.514 | **0.662** | 0.449 |
| threshold ladder | settling to 0.1 LSB (us) | at most 20 | 14.3 | 9.20 | 10.7 | 12.8 | 8.74 | 14.5 |
| threshold ladder | kick from the preamp load (uV) | at most 470 | 14.6 | 36.3 | 17.4 | 36.5 | 18.8 | 25.5 |
| threshold ladder | leakage shift across the tree (uV) | at most 230 | 0.0006 | 0.25 | 0.0003 | 0.38 | 0.0006 | 0.14 |
| threshold ladder | VTH at TRIM = 32 minus VREF/2 (uV) | | 0.07 | 27.9 | 0.06 | 32.6 | 0.05 | 37.8 |
| bias | start-up settling, branch current | | not run | not run | not run | not run | not run | not run |
| DAC | held error, pedestal | | not run | not run | not run | not run | not run | not run |
| preamp and latch | gain, headroom, decision time | | not run | not run | not run | not run | not run | not run |

The bias, the DAC and the comparator have not been run at the crossings. New versions of the bias
start-up, of the comparator with offset storage and of the benches around them are being built,
and their benches will run at the crossings when they are in. Until then those cells stay empty,
and the corners are not closed.

## Misses and margins

The ladder draws 0.662 uA at ss_cold_passives_low, over its 0.6 uA budget. The current is VREF
over the whole ladder, so it is highest with low resistors at -40 C and depends on nothing else.
The budget is the ladder's share of the power at 1.8 V and 27 C, typical, where it draws 0.545 uA,
and the specification judges power there only. No row of the specification is missed, but the
block budget is, and the ladder was not changed.

The sampler's hold leakage reaches 386 pA at fs_hot and 110 pA at ff_hot_low_supply, both at
VIN = 1.2 V. One step down, at 1.1 V, it is 13 pA and 6 pA. In hold the PMOS gate sits at VDD, so
at 1.62 V and a 1.2 V input it is held off by only 0.42 V. The supply sets this leakage, as the
same bench at fs_hot with the supply raised shows (`signoff sim benches/crossings.toml
sampler_sweep --corner fs_hot --at vdd=1.8,1.98 -j 2`, schematic): 10 pA at 1.2 V with 1.8 V and
13 pA with 1.98 V. It meets the 400 pA budget with little room, and that budget covers every
leakage path of TOP, the preamp's input switch included.

To see what this leakage does to a held value, hold.sp was also run at the two hot crossings, and at
tt and ff_hot for comparison (schematic, with the present preamp, whose input switches will
change):

| corner | held error (mV) | largest pedestal (mV) | command |
|---|---|---|---|
| fs_hot | 0.989 | 0.693 | `signoff sim benches/crossings.toml hold --corner fs_hot` |
| ff_hot_low_supply | 0.850 | 0.761 | `signoff sim benches/crossings.toml hold --corner ff_hot_low_supply` |
| tt | 0.431 | 0.435 | `signoff sim signoff/sar_adc.toml hold --corner ff_hot,tt -j 2` |
| ff_hot | 0.667 | 0.683 | the same run |

The held error stays under the specification's 2 mV. The pedestal is over its 0.5 mV budget at
both hot crossings, and also at ff_hot, so this is not only a crossing effect. It changes sign over
the input range (-0.63 mV at code 4 and +0.68 mV at code 251 at ff_hot), and the largest value is
at an end of the range at every corner. The sampler was not changed.

Everything else is inside its budget at every crossing run. The longest tracking time constant is
0.163 us at ss_cold. The gate resistance peaks at 23.0 kOhm at sf_cold, near 0.8 V, against
25.0 kOhm at ss_cold near 0.7 V.
