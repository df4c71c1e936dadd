# Sampler resistance and hold leakage

The sampling gate on TOP is a long-channel nfet_01v8 (W = 1 um, L = 1 um) in parallel with a
wide pfet_01v8_lvt (W = 4 um, L = 0.35 um), with half-width dummies on the opposite phase. The
NMOS carries the lower half of the input range and the LVT PMOS the upper half, so the gate has
no dead zone at ss, -40 C and 1.62 V. This sweep records how well that works. It is run outside
CI with

```
make sampler-sweep
```

which runs `benches/sampler_sweep.sp` through `signoff sim benches/characterisation.toml
sampler_sweep` at ss_cold and at ff_hot. All figures below come from the schematic, from runs of
that command on the current design.

The bench measures three things:

- the gate's resistance in tracking, from a DC sweep of the input with TOP held 1 mV above it,
- the leakage into TOP in hold, from a DC sweep of VIN with TOP held at 0.6 V, where the search
  pulls it,
- the tracking time constant of the whole analog top, from a 10 mV step through the 10 kOhm
  source at 13 input levels, as the time to 63% of the step.

## Results

| VIN (V) | resistance at ss_cold (kOhm) | resistance at ff_hot (kOhm) | leakage at ff_hot (pA) |
|---|---|---|---|
| 0.0 | 3.79 | 5.03 | 22.8 |
| 0.1 | 4.25 | 5.35 | 14.0 |
| 0.2 | 4.87 | 5.68 | 13.5 |
| 0.3 | 5.77 | 5.82 | 13.5 |
| 0.4 | 7.16 | 5.45 | 13.5 |
| 0.5 | 9.59 | 4.73 | 13.5 |
| 0.6 | 14.6 | 4.02 | 13.5 |
| 0.7 | 24.3 | 3.43 | 13.5 |
| 0.8 | 15.4 | 2.96 | 13.5 |
| 0.9 | 6.42 | 2.59 | 13.5 |
| 1.0 | 3.71 | 2.30 | 13.5 |
| 1.1 | 2.59 | 2.06 | 13.5 |
| 1.2 | 2.01 | 1.85 | 13.5 |

The resistance peaks at 25.0 kOhm near 0.7 V at ss_cold, where both devices are weakest. At
ff_hot the peak is 5.83 kOhm. The leakage at ss_cold stays at 1.26 pA over the whole range.

| VIN (mV) | 20 | 100 | 200 | 300 | 400 | 500 | 600 | 700 | 800 | 900 | 1000 | 1100 | 1170 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| time constant at ss_cold (ns) | 67 | 69 | 72 | 76 | 83 | 95 | 119 | 163 | 117 | 78 | 66 | 61 | 59 |
| time constant at ff_hot (ns) | 52 | 53 | 54 | 54 | 53 | 50 | 48 | 46 | 45 | 43 | 42 | 42 | 41 |

The longest time constant is 0.163 us at ss_cold, against the budget of 0.5 us. The input
therefore settles to well under 0.1 LSB in the 2 us or more of tracking before each hold. The
largest leakage, 22.8 pA at ff_hot with VIN at 0 V, is far below the 400 pA that the held-value
budget allows at ff_hot, so the reserve series gate is not needed.

## Not covered

The leakage is swept with TOP at 0.6 V only. The crossings (ff at 125 C and 1.62 V, sf and fs)
have not been run with this bench.
