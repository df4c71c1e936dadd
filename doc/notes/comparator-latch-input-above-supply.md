# Latch input above VDD at ss_cold with TOP at a rail

## What was seen
With TOP held at a rail through a conversion, the latch input on the preamp's rising side goes above VDD at ss_cold (1.62 V, -40 C). With TOP at 0 V, OUTN reaches 1.656 V, and with TOP at 1.2 V, OUTP reaches 1.748 V, that is 36 mV and 128 mV above the supply (131 mV over a 100 us hold). The other input goes down to 0.35 V. At ff_hot (1.98 V, 125 C) the same input stops at 1.80 V, 0.18 V below the supply. The architecture asks that both latch inputs stay inside the rails with the preamp saturated either way, at every corner.

The reset switches' channels still carry almost nothing at ss_cold (a few aA at most), because at -40 C a PMOS with 0.13 V of source-gate voltage hardly conducts. Over a conversion the stored offset moved by at most 14 uV referred to the input. Over a 100 us test-mode hold with TOP at 1.2 V it moved by 89 uV, against 5 uV with TOP at 0 V, where the input is only 37 mV above VDD. With the channel off, the likely path is the p+ drain of XRSPP on OUTP, forward biased by 0.13 V into its well at VDD. That was not measured separately. The cost is small at ss_cold itself, but the margin is gone, and at a hot corner with a low supply (ff at 125 C and 1.62 V, not run) the junction and the PMOS would conduct far more. There mid is 0.81 V, and a rise of 0.81 V as at ff_hot would take the rising input to VDD or beyond.

## Cause
The swing is lopsided. The latch inputs are reset to `mid`, which is VDD/2 (0.81 V at ss_cold). The preamp's outputs sit at a common mode of only 0.48 V at ss_cold. When the preamp saturates, the output that loses its current can fall only to ground, which moves its latch input about 0.46 V below mid, while the output that takes the whole tail rises by 0.85 to 0.95 V. The storage capacitors pass nearly all of that to the floating latch inputs. At 1.62 V there is no room for the larger half above mid.

## Fix
First step, taken: the reset level is now 0.4 VDD, from a string of five diode-connected PMOS with the tap two devices up from VSS, in proportion to the two halves of the swing. With it the rising input stays 0.43 V below VDD at ff_hot and 0.28 V below at ff, 125 C, 1.62 V, the hot corner with a low supply that the first runs did not cover. At ss_cold it still goes above VDD, by 109 mV in a conversion with TOP at 1.2 V and by 112 mV over a 100 us hold (18 and 19 mV with TOP at 0 V). The stored offset moves by at most 0.11 mV there, so no decision is disturbed, but the margin that the architecture asks for is not there.

At ss_cold the rising input moves up by 1.08 V and the falling one down by 0.31 V, so the whole excursion spans 1.39 V of the 1.62 V supply. A reset level of VDD/3 would put the rising input exactly at VDD, so moving the reset level further cannot close it. What is left is to limit the preamp's output swing, with a clamp or a smaller load at the rising side, while keeping the gain of at least 10 at ff_hot. That is not done, and the miss stands in the pending list as a project row.

## How it was shown
The figures are from the schematic, from `signoff sim benches/characterisation.toml comparator_excursion --corner ss_cold,ff_hot -j 2` and `... --corner ff_hot --at vdd=1.62 --out build/signoff/exc_ff_low -j 1`, run on the design with the 0.4 VDD reset, and from the same bench on the design with the reset at VDD/2 for the figures in "What was seen". The bench prints the minimum and maximum of OUTP and OUTN and the reset switches' currents from the hold to the first decision after TOP returns. The comparator record, "Comparator with output offset storage", has the full tables.

## Later finding
Waveforms of the same run after the common-mode loop was damped show that the static swing is
only about 0.5 V and that the rest is kickback from the latch's precharge (design note "Latch
input above VDD at ss_cold is kickback, not the preamp's swing"). Limiting the preamp's swing
therefore cannot close this.
