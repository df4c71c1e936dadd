# Latch input above VDD at ss_cold with TOP at a rail

## What was seen
With TOP held at a rail through a conversion, the latch input on the preamp's rising side goes above VDD at ss_cold (1.62 V, -40 C). With TOP at 0 V, OUTN reaches 1.656 V, and with TOP at 1.2 V, OUTP reaches 1.748 V, that is 36 mV and 128 mV above the supply (131 mV over a 100 us hold). The other input goes down to 0.35 V. At ff_hot (1.98 V, 125 C) the same input stops at 1.80 V, 0.18 V below the supply. The architecture asks that both latch inputs stay inside the rails with the preamp saturated either way, at every corner.

The reset switches' channels still carry almost nothing at ss_cold (a few aA at most), because at -40 C a PMOS with 0.13 V of source-gate voltage hardly conducts. Over a conversion the stored offset moved by at most 14 uV referred to the input. Over a 100 us test-mode hold with TOP at 1.2 V it moved by 89 uV, against 5 uV with TOP at 0 V, where the input is only 37 mV above VDD. With the channel off, the likely path is the p+ drain of XRSPP on OUTP, forward biased by 0.13 V into its well at VDD. That was not measured separately. The cost is small at ss_cold itself, but the margin is gone, and at a hot corner with a low supply (ff at 125 C and 1.62 V, not run) the junction and the PMOS would conduct far more. There mid is 0.81 V, and a rise of 0.81 V as at ff_hot would take the rising input to VDD or beyond.

## Cause
The swing is lopsided. The latch inputs are reset to `mid`, which is VDD/2 (0.81 V at ss_cold). The preamp's outputs sit at a common mode of only 0.48 V at ss_cold. When the preamp saturates, the output that loses its current can fall only to ground, which moves its latch input about 0.46 V below mid, while the output that takes the whole tail rises by 0.85 to 0.95 V. The storage capacitors pass nearly all of that to the floating latch inputs. At 1.62 V there is no room for the larger half above mid.

## Fix
None yet. The design is unchanged. Two ways out that the figures suggest: a reset level below mid-supply, in proportion to the two halves of the swing (for example about VDD/3), or a clamp on the preamp's output swing, so that the rising side stops well before its latch input reaches VDD. Either must keep the latch's input pair biased on the falling side.

## How it was shown
The figures are from the schematic, from `signoff sim benches/characterisation.toml comparator_excursion --corner ss_cold` and `... --corner ff_hot`, which print the minimum and maximum of OUTP and OUTN and the reset switches' currents from the hold to the first decision after TOP returns. The comparator record, "Comparator with output offset storage", has the full tables.
