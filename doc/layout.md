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

# Drawn threshold ladder

The ladder cell `sar_threshold` holds the res_high_po ladder from VREF to VSS, the six-level transmission-gate tree that picks one of its 64 taps onto VTH, the select buffers and the MIM decoupling on VTH. It is drawn by `layout/sar_threshold.tcl`, a Magic script in the manner of the core's that places the kit's generators (res_high_po, nfet_01v8, pfet_01v8 and cap_mim_m3_1) and draws the wiring. `make threshold-layout` writes `build/layout/threshold/sar_threshold.gds`. Its schematic is `spice/sar_threshold.spice`, unchanged by the drawing, and `signoff/sar_threshold.toml` signs it off.

![sar_threshold](sar_threshold.png)

The picture is made by `make threshold-png`.

## Floorplan

Every resistor of the ladder is 2 um wide and stands upright on one grid of 66 columns with a pitch of 2.48 um, which is the width plus the 0.48 um resistor spacing that the generator's serpentine keeps between its legs. The kit's generator only offers res_high_po in its five standard widths, so the script calls the 1.41 um one with its width limits lifted. Magic extracts the result as the plain res_high_po of the schematic.

The fine row holds the 64 units of 7.8 um (the 63 units between taps t0 and t63 and the extra unit XRTU) in columns 1 to 64, all the same shape and the same way up, with a dummy unit of the same shape in columns 0 and 65. Neighbouring units are joined alternately at the bottom and at the top, so tap t(k) lies in the gap between columns k and k+1 and its wire runs down that gap in metal1, beside the units and never over one. Every unit therefore has exactly one tap wire along one side.

The coarse strings stand above the fine row in the same 64 columns. Each 810 um segment is a serpentine of four legs of 203.34 um, which Magic extracts as exactly 810 um, so the schematic names no pieces. The sixteen serpentines are drawn the same way round and placed in the order T B B T (T for the string from VREF, B for the one to VSS), repeated four times, so the two strings share their centroid and a linear gradient across the block leaves t32 at VREF/2. A straight dummy leg stands in columns 0 and 65. Both ends of a serpentine are at its bottom. Neighbours in one string are joined by a metal1 strap, and the other joins run on two metal2 tracks between the coarse block and the fine row.

The tree stands below the fine row, one pair of rows for each level: NMOS above, PMOS below, the ground and supply rails between them, a pair of metal3 select tracks above the NMOS and another below the PMOS, and the level's output buses under those. The level-1 switches sit under their taps on the 2.48 um grid. Each branch brings its input down a metal2 line onto both sources and takes its drain line down to the output bus, and the drain line of every even branch carries on as the input of the next level, so the tree has no crossing inputs. The two inverters of each select bit stand at the right end of their level's rows, with the TRIM pins beyond them and the metal2 supply spines at the right edge. The VTH bus of the last level lies 2 um from that level's select tracks, more than twice the spacing of the other levels, since those tracks swing while VTH settles after a change of TRIM5.

The two 27 x 27 um MIM capacitors stand under the VTH bus. Their top plates rise in metal4 to the bus, and their bottom plates meet a metal3 strap to VSS below them. VSS is the only net that taps the substrate (through the NMOS guard rings), and it is also the body terminal of every resistor. The dummies are tied to VSS down both sides of the resistor block.

## Ports

| port | layer | place |
|---|---|---|
| VREF | metal2 | left edge, on the track into the first segment of the upper string |
| VTH | metal3 | left edge, at the end of the VTH bus |
| TRIM0 to TRIM5 | metal3 | right edge, one at each level, TRIM0 at the top |
| VDD, VSS | metal2 | bottom ends of the supply spines |

## Figures

All figures below are from the extracted layout.

| figure | value | command |
|---|---|---|
| area (bounding box, 180.3 x 322.3 um) | 58118 um² | `signoff run signoff/sar_threshold.toml` (sar_threshold.area_um2) |
| VTH to VSS, wiring | 141.4 fF | `signoff extract signoff/sar_threshold.toml sar_threshold` |
| VTH to all nets, wiring | 146.4 fF (sel5 3.3 fF, VDD 0.8 fF) | same |

The two MIM devices on VTH (w = l = 27 um in the extraction) give 2.95 pF at nominal capacitance by the kit's model (2 fF/um² over 27.15 x 27.15 um each). Note that 128.6 fF of the wiring to VSS belongs to the MIMs themselves. Magic counts the metal4 of each top plate over its own metal3 bottom plate besides the MIM device, and a lone 27 x 27 um MIM, extracted with Magic in a scratch cell, shows 64.3 fF between its plates. The wires of VTH add about 13 fF to VSS.

The trim_step bench (`benches/trim_step_ladder.sp`) runs on the extracted ladder alone at the corner's process, supply and resistor corner. VREF is fed through 1 kOhm and the TRIM pins through 1 kOhm at 0 V or VDD. VTH carries the preamp's input as it stands at a decision (XINN's gate, XSV open with INP at VREF/2, XSVD closed) and the 5 fF wire estimate of sar_afe. The deck reads VTH at TRIM = 0 and 63 from operating points at 27, -40 and 125 C, changing the temperature inside the run with `option temp`, and prints step = (VTH(63) - VTH(0)) / 63 at each temperature and drift = the largest |step(T) / step(27 C) - 1|. Like the ladder's characterisation bench, it lowers gmin to 1e-15, because the default pulls tens of uV out of a 2.2 MOhm ladder.

Trim step in mV and its drift, from `signoff run signoff/sar_threshold.toml`:

| corner | -40 C | 27 C | 125 C | drift (limit 7%) |
|---|---|---|---|---|
| tt | 0.8018 | 0.7994 | 0.7946 | 0.60% |
| ss_cold | 0.8009 | 0.7985 | 0.7937 | 0.59% |
| ff_hot | 0.8040 | 0.8015 | 0.7966 | 0.61% |

The step limits are 0.6 to 1.0 mV. The schematic (`signoff sim signoff/sar_threshold.toml trim_step --corner tt,ss_cold,ff_hot --schematic`) gives the same figures to six digits, because the extraction adds only capacitance and every resistor extracts at its schematic length. This row measures the ladder alone. The converter's trim_step row reads trip points through the comparator.

## Checks

`signoff run signoff/sar_threshold.toml` runs DRC (KLayout's deck and Magic's full rules), LVS, the extraction with capacitance only and the trim_step bench at tt, ss_cold and ff_hot, in 8 to 19 s of wall time here, depending on the load of the machine. The first drawing had two kinds of DRC error, which the design note "Threshold ladder layout: DRC errors of the first drawing" describes.
