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

# Drawn bias

The bias cell `sar_bias` is drawn by `layout/sar_bias.tcl`, a Magic script that places the kit's device generators (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1) and draws the wiring in the same way as the core's script. `make bias-layout` writes `build/layout/bias/sar_bias.gds`. Its schematic is `spice/sar_bias.spice`, and `signoff/sar_bias.toml` signs it off.

![sar_bias](sar_bias.png)

The picture is made by `make bias-png`.

## Floorplan

The cell is tall and narrow because of its resistor. The four res_high_po segments, each 1.41 um wide and 307.9 um long, stand side by side in one guard ring along the left edge. They come from one call of the generator, so they have the same shape, orientation and neighbours. Metal1 straps join them as a serpentine (r1 and r3 at the bottom, r2 at the top), which brings both ends, src and VSS, to the top next to the transistors.

The kit's generators draw res_high_po only in the discrete widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, and Magic's sky130 tech file notes that the resistor requires them. The segments are therefore 1.41 um wide, drawn by the 1.41 um generator as it stands. Magic extracts each one as sky130_fd_pr__res_high_po_1p41 with L = 307.9 um, which the kit's model library defines as sky130_fd_pr__res_high_po at W = 1.41 um, so the extraction simulates the schematic's model. The length keeps the unit current at 0.25 uA at tt, as the 1 um segments of 218 um did (design note "Resistors moved to the kit's discrete width").

The transistors sit beside the top of the resistor. The four PMOS devices form one row in a shared n-well, from left to right XSS, XMP1, XMP2 and XSI, so the mirror XMP1 and the VBP diode XMP2 stand side by side in the middle. Below them the NMOS pair is a 3 by 3 array with XMN1 at the centre and its eight copies XMN2A to XMN2H around it, all in the same orientation and each in its own guard ring. The start-up capacitor XCS (10 x 10 um) and the VBP decoupling XC1 (22 x 22 um) are placed below the array.

Each row of transistors has a channel of metal3 tracks above it. Every source, drain and gate contact reaches the track of its net by a metal2 stub, and the tracks end on vertical metal2 spines, four between the resistor and the transistors (src, VSS, VBP and started) and two on the right (vbn and VDD). The nine NMOS devices have identical stubs, and XMN1 differs from its copies only in the tracks that its source and drain land on. The MIM top plates leave on metal4 to the left and the bottom plates on metal3. Any other metal3 must keep 1.34 um from a bottom plate, so the top plate's via3 stands 1.8 um clear of it (see the design note "Bias: top-plate via too close to the MIM bottom plate").

VSS is the only net that taps the substrate, through the NMOS guard rings and the resistor's ring. The PMOS guard rings are strapped to VDD. The inner nets vbn, started, src, r1, r2 and r3 are labelled, so the extraction keeps their names and the startup bench can set vbn and started by name.

## Ports

| port | layer | place |
|---|---|---|
| VBP | metal2 | top of the VBP spine, left of the transistors |
| VDD | metal2 | top of the VDD spine, right edge |
| VSS | metal2 | top of the VSS spine, beside the top of the resistor |

## Figures

All figures in this table are from the extracted layout.

| figure | value | command |
|---|---|---|
| area (bounding box) | 12547 um² (39.9 x 314.3 um) | `signoff run signoff/sar_bias.toml` (sar_bias.area_um2) |
| wiring capacitance, all nets | 165.3 fF | same (sar_bias.wiring_fF) |
| VBP, wiring | 82.5 fF (VDD 48.1 fF, VSS 14.8 fF, vbn 8.8 fF) | `signoff extract signoff/sar_bias.toml sar_bias` |
| vbn, wiring | 34.8 fF (VSS 16.2 fF) | same |
| started, wiring | 20.7 fF (VSS 13.9 fF) | same |

Most of the wiring on VBP goes to VDD at the edges of XC1, so it adds to the 1 pF of decoupling. The 21 fF on started is small beside the 200 fF of XCS that holds it low during the ramp.

The startup bench ramps VDD and VREF from 0 V in 10 us, with the comparator on VBP, whose preamp tail is the bias's load. It reads the bias's own supply current through a 0 V source and takes its final value from an operating point that must show at least 0.1 uA there. The settling time is when that current last leaves a band of 2% about the final value, or the whole 150 us if it ends outside. The bench reads no device current, so it runs the same way on the extraction. The row (at most 50 us):

| corner | settle_us, extracted layout | settle_us, schematic | bias current (uA), both views |
|---|---|---|---|
| tt | 10.45 | 10.15 | 0.501 |
| ss_cold | 12.28 | 12.26 | 0.350 |
| ff_hot | 10.15 | 10.05 | 0.741 |

The extracted column is from `signoff run signoff/sar_bias.toml`, and the schematic column from `signoff sim signoff/sar_bias.toml startup --corner tt,ss_cold,ff_hot --schematic`. The same bench in the converter's configuration, with the bias as its schematic, gives the schematic column as well (`signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot`).

The start-up branch, its leakage and the unit current are device currents, which the extraction does not keep by name. They come from `benches/bias_branch.sp` on the schematic (`signoff sim benches/characterisation.toml bias_branch --corner tt,ss_cold,ff_hot`):

| corner | unit current (uA) | startup_branch_pct | leak_pct |
|---|---|---|---|
| tt | 0.250 | 0.0005 | 0.0005 |
| ss_cold | 0.175 | 0.0006 | 0.0006 |
| ff_hot | 0.370 | 0.0036 | 0.0035 |

## Checks

`signoff run signoff/sar_bias.toml` runs DRC (KLayout's deck and Magic's full rules), LVS (19 devices and 3 ports), the extraction with capacitance only, the startup bench at tt, ss_cold and ff_hot on the extraction, and the planted fault, in 13 to 23 s of wall time here, depending on the load of the machine.

The fault (`tests/faults/bias_startup_inject_node.patch`) ties the drain of the injection device XSI to VBP instead of vbn, in the schematic and in the script alike. LVS then passes, and the extracted bias stays in its zero-current state, so the startup bench reads 150 us at every corner. A slip in the schematic alone would be refused by LVS, and no extraction would be written for the bench.

# Drawn threshold ladder

The ladder cell `sar_threshold` holds the res_high_po ladder from VREF to VSS, the six-level transmission-gate tree that picks one of its 64 taps onto VTH, the select buffers and the MIM decoupling on VTH. It is drawn by `layout/sar_threshold.tcl`, a Magic script in the manner of the core's that places the kit's generators (res_high_po, nfet_01v8, pfet_01v8 and cap_mim_m3_1) and draws the wiring. `make threshold-layout` writes `build/layout/threshold/sar_threshold.gds`. Its schematic is `spice/sar_threshold.spice`, unchanged by the drawing, and `signoff/sar_threshold.toml` signs it off.

![sar_threshold](sar_threshold.png)

The picture is made by `make threshold-png`.

## Floorplan

Every resistor of the ladder is 1.41 um wide and stands upright. The kit's generators draw res_high_po only in the discrete widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, and Magic's sky130 tech file notes that the resistor requires them, so the script calls the 1.41 um generator as it stands. Magic extracts each resistor as sky130_fd_pr__res_high_po_1p41, which the kit's model library defines as sky130_fd_pr__res_high_po at W = 1.41 um, the device of the schematic. The width is still above the 1.4 um that SAR ADC architecture, Blocks, asks of every ladder resistor (design note "Resistors moved to the kit's discrete width").

The fine units stand on a grid of 66 columns with a pitch of 2.48 um. The pitch is set by the level-1 switches of the tree, which are 2.46 um wide with their guard rings and stand one under each tap.

The fine row holds the 64 units of 5.18 um (the 63 units between taps t0 and t63 and the extra unit XRTU) in columns 1 to 64, all the same shape and the same way up, with a dummy unit of the same shape in columns 0 and 65. Neighbouring units are joined alternately at the bottom and at the top, so tap t(k) lies in the gap between columns k and k+1 and its wire runs down that gap in metal1, beside the units and never over one. Every unit therefore has exactly one tap wire along one side.

The coarse strings stand above the fine row, one serpentine over each group of four columns. Each 571.89 um segment is a serpentine of four legs of 143.37 um, which Magic extracts as exactly 571.89 um, so the schematic names no pieces. The generator keeps the legs of a serpentine 0.48 um apart (a pitch of 1.89 um), closer than the fine columns, so each serpentine is centred over its group and 2.84 um separates neighbouring serpentines. The sixteen serpentines are drawn the same way round and placed in the order T B B T (T for the string from VREF, B for the one to VSS), repeated four times, so the two strings share their centroid and a linear gradient across the block leaves t32 at VREF/2. A straight dummy leg stands beyond each end serpentine, as far from it as the serpentines stand from each other. Both ends of a serpentine are at its bottom. Neighbours in one string are joined by a metal1 strap, and the other joins run on two metal2 tracks between the coarse block and the fine row.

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
| area (bounding box, 181.1 x 259.8 um) | 47041 um² | `signoff run signoff/sar_threshold.toml` (sar_threshold.area_um2) |
| VTH to VSS, wiring | 141.4 fF | `signoff extract signoff/sar_threshold.toml sar_threshold` |
| VTH to all nets, wiring | 146.4 fF (sel5 3.3 fF, VDD 0.8 fF) | same |

The two MIM devices on VTH (w = l = 27 um in the extraction) give 2.95 pF at nominal capacitance by the kit's model (2 fF/um² over 27.15 x 27.15 um each). Note that 128.6 fF of the wiring to VSS belongs to the MIMs themselves. Magic counts the metal4 of each top plate over its own metal3 bottom plate besides the MIM device, and a lone 27 x 27 um MIM, extracted with Magic in a scratch cell, shows 64.3 fF between its plates. The wires of VTH add about 13 fF to VSS.

The trim_step bench (`benches/trim_step_ladder.sp`) runs on the extracted ladder alone at the corner's process, supply and resistor corner. VREF is fed through 1 kOhm and the TRIM pins through 1 kOhm at 0 V or VDD. VTH carries the preamp's input as it stands at a decision (XINN's gate, XSV open with INP at VREF/2, XSVD closed) and the 5 fF wire estimate of sar_afe. The deck reads VTH at TRIM = 0 and 63 from operating points at 27, -40 and 125 C, changing the temperature inside the run with `option temp`, and prints step = (VTH(63) - VTH(0)) / 63 at each temperature and drift = the largest |step(T) / step(27 C) - 1|. Like the ladder's characterisation bench, it lowers gmin to 1e-15, because the default pulls tens of uV out of a 2.2 MOhm ladder.

Trim step in mV and its drift, from `signoff run signoff/sar_threshold.toml`:

| corner | -40 C | 27 C | 125 C | drift (limit 7%) |
|---|---|---|---|---|
| tt | 0.8031 | 0.7998 | 0.7932 | 0.82% |
| ss_cold | 0.8019 | 0.7986 | 0.7920 | 0.81% |
| ff_hot | 0.8061 | 0.8027 | 0.7959 | 0.84% |

The step limits are 0.6 to 1.0 mV. The drift was 0.6% with the 2 um resistors. The heads of a res_high_po carry no temperature coefficient in the kit's model, and at 1.41 um they are 15% of a fine unit against 11% before, while they stay under 0.2% of a coarse segment. The schematic (`signoff sim signoff/sar_threshold.toml trim_step --corner tt,ss_cold,ff_hot --schematic`) gives the same figures to six digits, because the extraction adds only capacitance and every resistor extracts at its schematic length. This row measures the ladder alone. The converter's trim_step row reads trip points through the comparator.

## Checks

`signoff run signoff/sar_threshold.toml` runs DRC (KLayout's deck and Magic's full rules), LVS, the extraction with capacitance only and the trim_step bench at tt, ss_cold and ff_hot, in 8 to 19 s of wall time here, depending on the load of the machine (12 to 18 s with the 1.41 um resistors). The first drawing had two kinds of DRC error, which the design note "Threshold ladder layout: DRC errors of the first drawing" describes.

# Drawn comparator

The comparator cell `sar_comparator` holds the preamp with its offset storage and the double-tail latch, joined inside the cell by the storage nodes OUTP and OUTN. It is drawn by `layout/sar_comparator.tcl`, a Magic script in the manner of the core's that places the kit's generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po and cap_mim_m3_1) and draws the wiring. `make comparator-layout` writes `build/layout/comparator/sar_comparator.gds`. Its schematic is `spice/sar_comparator.spice` with `spice/sar_preamp.spice` and `spice/sar_latch.spice`, which lost their estimated wire loads to the extraction and are otherwise unchanged, and `signoff/sar_comparator.toml` signs it off.

![sar_comparator](sar_comparator.png)

The picture is made by `make comparator-png`.

## Floorplan

The cell is 96.5 by 191.0 um. The preamp's matched devices stand in ten columns about a vertical axis, the storage capacitors and the latch below them are mirrored about the same axis, and the resistor strings stand upright on the left. The input switches and the phase generator sit above the preamp, away from dp, dn, OUTP and OUTN.

In the preamp the input pair, the cascodes and the NMOS loads are each split into four fingers of 2 um (L = 0.5 um for the pair and cascodes, 2 um for the loads). They stand in three rows on the same ten columns, so a pair finger, its cascode and its load share a column. The columns hold D A B B A B A A B D, where A is the dn side (XINP, XCASN, XLDN), B the dp side and D a dummy finger with every terminal on its row's supply. The pattern is common-centroid, and read mirrored it is itself with A and B exchanged, so each finger is drawn as the mirror image of its partner across the axis. Each cascode finger has its own well, tied to its source. The channels between the rows carry TAIL, INP, VTH, casn, casp, cm, dn and dp on metal3 tracks, and INP keeps a free row from its neighbours. The five tail copies stand in a row above the pair.

The strings are sixteen segments side by side with a dummy at each end. Each segment is a two-leg serpentine of 0.35 um res_high_po with both heads at the bottom, which halves the column's height. Legs of 110.51 um extract as 216.99 um, the nearest to the schematic's 217 um that the generator's grid gives. From the left the segments hold N P P N N P P N and so on, so the two strings share their centroid, and all their ends (dn, dp and cm twice) lie at the bottom next to the preamp's output channel. XRDAMP stands on the cm line above the preamp with XCDAMP beside it.

XCSP and XCSN (12 by 12 um) stand side by side below the preamp, XCSN drawn as the mirror image of XCSP, with their bottom-plate strips facing each other across the axis. dp leaves the output channel down the left side and dn down the right side, each on a metal2 vertical, a metal3 bar and a tab into the top of its capacitor's bottom plate. The top plates leave on metal4, outwards to the reset switches beside each capacitor (the PMOS outside, the NMOS nearer the plate) and straight down to the latch. The reset phases and mid reach both sides on a bus above the capacitors, which dp and dn cross alike.

The latch's input pair is a common-centroid quad of 2.5 um fingers at L = 1 um, XINP at top left and bottom right and XINN at the other corners. The gates face the channel between the two rows, where OUTP and OUTN each take one short stub and one long one. The two tail devices stand mirrored below the quad. The precharge, regeneration and isolation pairs form a row of PMOS over NMOS mirrored about the axis, DN and SETA on the left, DP and SETB on the right, with XTAIL2 on the axis. Where two of these nets cannot be mirror images, because they cross or lie on tracks of their own, each sees the same neighbours over the same length. Below the quad DN and DP run on either side of TAIL1, and the regeneration block carries a second piece of DN and DP below SETB to match the piece above SETA. The clock inverter, the enable, the set-reset latch and the output buffer form a row of their own at the bottom, where CMPCLK enters and DEC leaves.

The delay chain with its three MIM capacitors, and the reset and join gates, form two logic rows at the top of the cell. Their phases reach the input switches through a gutter on the right, and rst_on and rst_onb run down the right side to the bus. CMPCLK meets only the latch. The divider for the reset level stands in a column beside XCDAMP, each PMOS in its own well, with XCMID above it.

VSS is the only net that taps the substrate, through the NMOS rings, and it is the body of every resistor, which has no ring of its own. Metal2 spines carry VDD and VSS down the right side, and the rails below the preamp also reach a pair on the left. The inner nets that benches probe are labelled with the extraction's form of their schematic name (Xpreamp/dp becomes xpreamp_dp), because Magic takes no slash in a label: outp and outn, xpreamp_ with dp, dn, cm, inp, tail, casp, casn, mid, s2, rst_on, rst_onb, join_on, join_onb and cmd, and xlatch_ with dn, dp, seta, setb, hold, holdb, en and tail1.

XCDAMP is 30 x 30 um, the largest side that the kit's MIM generator draws, so every device of the cell comes from a generator within its own limits.

## Ports

| port | layer | place |
|---|---|---|
| TOP | metal3 | inside the cell, at the input switches, so that TOP's wiring stays short |
| VTH | metal3 | right edge, on the input switches' VTH track |
| SAMPLE | metal3 | right edge, on the delay chain's SAMPLE track |
| VBP | metal3 | right edge, on the tail's gate track |
| CMPCLK, DEC | metal2 | bottom edge, below the latch |
| VDD, VSS | metal2 | bottom ends of the right-hand spines |

## Figures

All figures in this table are wiring capacitance of the extracted layout, from `signoff extract signoff/sar_comparator.toml sar_comparator`, summed over the capacitors that touch each net. The devices' own capacitance is in their models.

| net | to all nets | to VSS | largest others |
|---|---|---|---|
| OUTP | 20.488 fF | 4.262 fF | dp 13.646 fF, OUTN 0.936 fF |
| OUTN | 20.485 fF | 4.286 fF | dn 13.646 fF, OUTP 0.936 fF |
| OUTP less OUTN | 2.6 aF | -24 aF | |
| TOP | 2.05 fF | 0.43 fF | INP 0.93 fF, join_onb 0.47 fF |
| INP (the pair's gate, joined to TOP while the converter decides) | 11.32 fF | 3.38 fF | TAIL 1.98 fF, VDD 1.84 fF, VTH 1.74 fF |
| VTH | 13.02 fF | 3.40 fF | VDD 2.09 fF, INP 1.74 fF, S2 1.69 fF, s2b 1.59 fF |
| DN, DP (latch) | 15.87, 15.99 fF | 6.85, 7.30 fF | |
| SETA, SETB | 12.78, 12.63 fF | 3.38, 3.50 fF | |
| dp, dn (preamp outputs) | 41.54, 40.88 fF | 11.48, 11.28 fF | |

The 13.6 fF between each top plate and its preamp output is the metal4 of the top plate over its own bottom plate, which Magic counts besides the MIM device (see the ladder's figures above). It adds 4.5% to each storage capacitor, equally on both sides. While the converter decides, TOP carries its own wiring and INP's, 12.4 fF less what they share, where the schematic had estimated 1 fF on INP. The 2 fF estimate on TOP in sar_afe stays.

The area is 18434 um² (bounding box), from `signoff run signoff/sar_comparator.toml` (sar_comparator.area_um2).

The row of the cell is the stability of the preamp's common-mode loop, at most 10% overshoot of the output common mode after a 10% step of the tail current (`benches/cmloop.sp`). It reads no device current, so it runs unchanged on the extraction. The bench also prints the first swing of the common mode (kick) and its level before the step:

| corner | overshoot, extracted layout | overshoot, schematic | kick (mV), extracted, schematic | common mode before the step (V), extracted, schematic |
|---|---|---|---|---|
| tt | 0% | 0% | 28.60, 34.06 | 0.4356, 0.4273 |
| ss_cold | 0% | 0% | 28.64, 34.34 | 0.5091, 0.4962 |
| ff_hot | 0.001% | 0% | 26.99, 32.86 | 0.3452, 0.3420 |

The extracted column is from `signoff run signoff/sar_comparator.toml`, and the schematic column from `signoff sim signoff/sar_comparator.toml cmloop --corner tt,ss_cold,ff_hot --schematic`. The wiring on the outputs makes the kick smaller, and the loop settles without passing its final value in both views.

The common mode before the step sits 3 to 13 mV higher on the extraction. A scratch copy of the preamp's schematic with the pair, cascodes and loads split into the layout's 2 um fingers (not kept in the project) gives the extraction's levels to 0.1 mV, 0.4356, 0.5091 and 0.3452 V, so the shift comes from the kit's model of a 2 um finger against that of an 8 um device, not from the wiring. LVS compares the merged width, which agrees.

## The converter with the drawn comparator

These runs were made before the converter's configuration listed the comparator's layout, as it now does. With a [[cell]] layout key for sar_comparator added to it, the hold and trim benches at tt and the convert bench at ff_hot, where the end inputs are one code from clipping, give:

| figure | schematic comparator | drawn comparator | bench |
|---|---|---|---|
| held_error, largest of the eight inputs at tt (mV) | 0.353 | 0.354 | hold |
| a at tt, INP on VTH | 0.9810 to 0.9825 | 0.9806 to 0.9821 | hold |
| trim code and offset after trim at tt, no mismatch | 32, -0.3 mV | 32, -0.1 mV | trim |
| codes at ff_hot for the inputs centred on codes 4, 39, 74, 110, 145, 181, 216, 251 | 1, 37, 73, 109, 145, 182, 218, 254 | 1, 37, 73, 110, 145, 182, 218, 254 | convert |
| conversion error at ff_hot after endpoint correction (LSB) | 0.561 | 0.415 | convert |
| a at ff_hot, INP joined to TOP | 0.9720 | 0.9686 | convert |

The commands are `signoff sim signoff/sar_adc.toml hold --corner tt`, `signoff sim signoff/sar_adc.toml trim --corner tt --samples 0` and `signoff sim signoff/sar_adc.toml convert --corner ff_hot`, each with and without the layout key. In both columns the drawn core is its extraction and the ladder and bias are schematics, and the comparator's schematic no longer has its wire estimates. The hold bench keeps INP on VTH, so its a sees only TOP's own wiring. In a conversion INP's 11 fF of wiring joins TOP, and a at ff_hot falls by 0.0035. The end inputs still read 1 and 254.

## Checks

`signoff run signoff/sar_comparator.toml` runs DRC (KLayout's deck and Magic's full rules), LVS, the extraction with capacitance only and the cmloop bench at tt, ss_cold and ff_hot on the extraction, in 15 to 25 s of wall time here, depending on the load of the machine. LVS merges the eight fingers of each input device, cascode and load, and the sixteen string segments, into the schematic's devices. The failures of the first drawings are in the design notes "Comparator layout: LVS failures of the first drawing", "Comparator layout: DRC errors of the first drawing" and "Comparator layout: unequal latch nodes and a heavy TOP in the first drawing".
