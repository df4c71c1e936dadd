# TOP dipped below VSS on the first DAC step

## What was seen
The first version of the DAC had minimum-length NMOS bottom-plate drivers (W = 0.42 um per 16 units, L = 0.15 um) and PMOS drivers of 1 um per 16 units. In the hold bench at code 4 (VIN = 21.1 mV), the first trial step raises the 128-unit plate and drops the 64-unit plate at the same edge. The NMOS pulls the 64-unit plate down about four times faster than the PMOS lifts the 128-unit one, and its input threshold is crossed earlier on a rising edge than the PMOS one on a falling edge. TOP therefore fell to -0.60 V (tt), -0.73 V (ss_cold) and -0.46 V (ff_hot) for a few nanoseconds before it settled at VIN + 0.3 V.

While TOP is below VSS the main NMOS of the sampler conducts from VIN, although its gate is at 0 V, and TOP gains charge. The step then measured 300.6 mV at ss_cold instead of the 296.4 mV that a = 0.988 predicts, an error of about 1 LSB on the lowest input. The return to mid-code showed the same charge as a held error of +1 mV at tt.

## Cause
The falling plate led the rising one. Only the first trial can take TOP below VSS, because TOP starts at VIN there and the drop is half of the rise, but any lead of the falling plate by more than a factor of two in time constant is enough.

## Fix
Every NMOS driver now has L = 2 um, and every PMOS driver is twice as wide (2 um per 16 units), so a rising plate always leads. The dip at code 4 fell to -70 mV (tt), -102 mV (ss_cold) and -24 mV (ff_hot) with the bench's 5 ns logic edges, and the bottom plates still settle to 0.05 LSB within 49 to 57 ns, against a budget of 200 ns.

These figures are from the schematic, in a scratch copy of the hold bench on the sampler and DAC alone with 15 fF in place of the preamp, run with `signoff sim` at each corner.
