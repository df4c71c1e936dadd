# Latch input above VDD at ss_cold is kickback, not the preamp's swing

## What was seen
With TOP held at 1.2 V through a conversion at ss_cold, the rising latch input (OUTP) still
peaks about 0.11 to 0.13 V above VDD once the common-mode loop is damped. The design note
"Latch input above VDD at ss_cold with TOP at a rail" put this down to the preamp's static
swing and proposed to limit that swing. The waveforms say otherwise. OUTP is made of three
parts:

| part | ss_cold, TOP at 1.2 V |
|---|---|
| reset level `mid` (0.4 VDD) | 0.648 V |
| rise of both floating inputs over the first decisions, before TOP moves | +0.13 V, to 0.78 V |
| static rise with the preamp saturated (dp about 0.5 V above its balanced level) | +0.47 V, to 1.25 V |
| spike at every falling edge of CMPCLK, decaying in about 150 ns | +0.5 V, to 1.75 V |

The spike comes when the latch's first stage is precharged. During a decision the drain DN of
the input device on OUTP falls to 0 V, and the device, with 1.25 V on its gate, is deep in
triode. When CMPCLK falls, the precharge pulls DN back to VDD within a few ns, and the channel
charge and gate-drain capacitance of that device push its floating gate up. On the
nanosecond scale the other plate of the storage capacitor (dp) floats on the preamp's
high-impedance output too, so the pair moves together and dp shows the same spike. The same
coupling, on both inputs in every decision, ratchets their common mode up from the reset level
until the up and down kicks balance, at about 0.78 V at ss_cold.

## Attempts
Each was run at ss_cold on the schematic with the damped common-mode loop, one conversion with
TOP at 1.2 V (and at 0 V where shown), from the deck that the excursion bench writes.

| attempt | highest latch input | to VDD (1.62 V) |
|---|---|---|
| damped loop alone | 1.747 V | 127 mV above |
| clamp of two stacked nfet_01v8_lvt diodes (W = 1 um, L = 1 um) each way between dp and dn | 1.721 V | 101 mV above |
| latch input pair halved to 2.5 um^2 (W = 2.5 um, L = 1 um) | 1.639 V | 19 mV above |
| reset level VDD/3 instead of 0.4 VDD | 1.737 V | 117 mV above |
| clamp and halved pair together | 1.612 V (1.559 V with TOP at 0 V) | 8 mV below |

A clamp across dp and dn cannot reach the spike. It must stay off at a 3.5 sigma stored
offset (0.35 V across dp and dn) at ff_hot, where even the stacked lvt diodes carry 1.6 nA
and take about 1.5% of the gain, and at ss_cold the same stack needs 1.36 V to carry 0.6 uA.
The reset level does not matter, because the floating inputs settle where the kickback puts
them. The smaller pair halves the coupling but also its own gate capacitance on OUTP, so the
spike falls by only a fifth, and it costs the latch's matching that the offset budget counts
on. The combination is inside by 8 mV at one corner, which no extraction or mismatch sample
would leave standing, and it was not adopted.

## What is left
The coupling has to be cut at its source, in the latch's first stage: drains that do not swing
the input devices through triode while their gates float (for example cascodes between the
input pair and DN, DP), or a precharge that does not pull a drain from ground to VDD under a
fully-on input device. That is a change of the latch's topology, with its own offset, drift
and decision-time checks, and it was not made. The miss stays in the pending list as a project
row. At ss_cold the p+ junctions on OUTP are forward biased by at most 0.13 V at -40 C for
about 150 ns a decision, and the stored offset moved by at most 0.11 mV in the earlier
excursion runs. At ff_hot and at ff, 125 C, 1.62 V the inputs keep more than 0.28 V to the
rails.

## How it was shown
Scratch decks made from the deck that `signoff sim benches/characterisation.toml
comparator_excursion --corner ss_cold` writes, cut to one case and saving TOP, OUTP, OUTN, dp,
dn, cm, the preamp's tail, CMPCLK and the latch's DN and DP, with the changes above made in a
copy of its cells. The clamp's leakage and knee come from DC sweeps of the bare clamp at tt,
ss_cold and ff_hot, and its gain cost from a DC sweep of the preamp with the clamp. All from
the schematic.
