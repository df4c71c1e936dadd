# Latch tail stopped the simulation at ss

## What was seen

The drift bench failed on every sample at ss_cold with "Fatal: Pclm = -0.0043 is not positive"
from the BSIM4 parameter check of the latch's tail, an nfet_01v8 of W = 0.42 um and L = 20 um. The
same deck without mismatch ran.

## Cause

That geometry falls in a bin of the kit's model whose Pclm goes negative once the ss corner and a
mismatch draw are added. ngspice then refuses the device and the transient is not run.

## Fix

The tail is two nfet_01v8 of W = 0.42 um and L = 8 um in series, which gives about the same
current and lands in a bin that holds at every corner. The benches fail on any ngspice error
line, so this showed up as a failed run and not as a wrong figure.

## How it was shown

`signoff sim benches/characterisation.toml drift --corner ss_cold --samples 8`, and a scratch
session under build/dev/ that replayed one sample's decisions; all from the schematic.
