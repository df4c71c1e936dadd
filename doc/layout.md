# Drawn core

The core cell `sar_core` holds the capacitor DAC with its ring of grounded dummies, the nine bottom-plate drivers and the sampling gate with its phase inverters. It is drawn by `layout/sar_core.tcl`, a Magic script that places the kit's own device generators (cap_mim_m3_1, nfet_01v8, pfet_01v8 and pfet_01v8_lvt) and draws the wiring. `make core` writes `build/core/sar_core.gds`. Its schematic is `spice/sar_core.spice`, which includes the sampler and DAC blocks unchanged, and `signoff/sar_core.toml` signs it off.

![sar_core](sar_core.png)

The picture is made by `make core-png`.

## Floorplan

The array is 16 x 16 units of 2.6 x 2.6 um inside a ring of 68 dummies, on a pitch of 8.0 um across and 4.4 um down. Each binary group is placed by its position counted outwards from the array centre in each quadrant, so every group is mirrored about both axes. The four centre units hold B2 (two, on a diagonal), B1 and the termination unit B0. B8 takes a checkerboard, B7 the positions where both quadrant coordinates are odd, and B6, B5, B4 and B3 split the rest in the same way on a grid of half the resolution.

Every unit's top plate is on a metal4 spine that runs over its column through every gap. A balanced binary tree in metal5 over the top four rows joins the 16 spines, and its root rises straight into the sampler above the array. The gate and its dummies sit at that root, main and dummy devices side by side in the same orientation.

Each bottom plate leaves to the right on a metal3 stub and lands on its group's metal2 track in the channel beside the column. The tracks run down past the dummy ring to nine metal3 buses, one for each plate. The drivers stand in a row below the buses, each PMOS hung from the VREF rail and its NMOS below it. The ring is tied to VSS down the left side, and it also grounds the sampler. VSS is the only net that taps the substrate.

The first cut joined the top plates with an H-tree in metal4 and metal5. Its bars ran beside some plates and not others, which gave each group a different parasitic per unit and a DNL of -0.51 LSB at the MSB carry (see [notes/core-top-tree-coupling.md](notes/core-top-tree-coupling.md)). With the spines every unit sees the same metal of TOP.

## Ports

| port | layer | place |
|---|---|---|
| VIN, SAMPLE | metal3 | left end of the sampler's tracks |
| TOP | metal3 | right end of the sampler's TOP track |
| BP_N8 to BP_N0 | metal2 | bottom edge, below each driver |
| VREF | metal1 | right end of the drivers' supply rail |
| VDD | metal1 | left end of the sampler's supply rail |
| VSS | metal1 | left end of the drivers' ground rail |

## Figures

All figures below are from the extracted layout.

| figure | value | command |
|---|---|---|
| area (bounding box) | 19207 um² | `signoff run signoff/sar_core.toml` (sar_core.area_um2) |
| TOP to the bottom plates, wiring | 297.8 fF | `signoff extract signoff/sar_core.toml sar_core` |
| TOP to fixed nets, wiring | 58.7 fF (VSS 53.8 fF) | same |

The wiring from TOP to the plates adds about 1.1 fF to every unit, so it scales the DAC and does not count in C_p. The gain factor a = C_dac / (C_dac + C_p) is read from the core's DNL bench, with the preamp's input on TOP, as (V(TOP) at code 0 - V(TOP) at code 255) / (255 LSB), from the output of `signoff sim signoff/sar_core.toml dnl --corner CORNER`:

| corner | a, extracted layout | a, schematic (`--schematic`) |
|---|---|---|
| tt | 0.9802 | 0.9941 |
| ss_cold | 0.9834 | 0.9954 |
| ff_hot | 0.9759 | 0.9920 |

At ff_hot, the cap-low corner, a is below the 0.98 that the budget in SAR ADC architecture asks for. About 54 fF of the drawn C_p goes to VSS, and most of it belongs to the array itself (see [notes/core-top-parasitic.md](notes/core-top-parasitic.md)).

DNL at the major carries, from `signoff run signoff/sar_core.toml`, in LSB:

| corner | carry into bit 5 | carry into bit 6 | carry into bit 7 | max abs (limit 0.5) |
|---|---|---|---|---|
| tt | -0.075 | -0.118 | -0.098 | 0.118 |
| ss_cold | -0.063 | -0.100 | -0.084 | 0.100 |
| ff_hot | -0.091 | -0.141 | -0.117 | 0.141 |

The schematic gives at most 0.005 LSB at the same corners. What is left on the layout comes from the bottom-plate tracks and the feed tree. A small group has one track for few units, so its share of the coupling to TOP per unit is larger than B8's.

## Checks

`signoff run signoff/sar_core.toml` runs DRC (KLayout's deck and Magic's full rules), LVS, the extraction with capacitance only, the dnl bench at tt, ss_cold and ff_hot, and the planted fault, in about 15 s.

The fault (`tests/faults/core_lsb_unit_plate.patch`) is a digit slip in the group map that wires the B1 unit to the B2 plate. LVS catches it. The dnl row cannot, because the extraction that its bench simulates is only written for a layout that matches its schematic.
