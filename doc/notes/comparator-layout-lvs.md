# Comparator layout: LVS failures of the first drawing

## What was seen
The first complete GDS from `layout/sar_comparator.tcl` passed DRC but not LVS
(`signoff run signoff/sar_comparator.toml --only drc,lvs`). In turn the report showed:

- every resistor of the two strings with both heads open,
- OUTP and OUTN joined, and mid joined to VSS,
- XCDAMP extracted as 30 x 30 um against 31 x 31 um in the schematic,
- 16 pfet_01v8_lvt devices in the layout against 4 in the schematic, with VTH on four gates,
- XRA1P and XRA2P drawn 0.84 um wide instead of 0.42 um.

## Cause
- The two-leg serpentine segments come from the res_high_po generator in snake mode, whose end
  contacts stop at local interconnect. The same happened to the ladder ("Threshold ladder layout:
  DRC errors of the first drawing" has the fix for its coarse segments).
- In the latch quad the gate stubs of the top and bottom rows on one side stood at the same x, so
  the stub of XINN's top finger ran through the via of XINP's bottom finger on the OUTP track. The
  metal4 from mid to XCMID crossed the metal4 strip that the MIM generator puts over the bottom
  plate's via3 on the capacitor's right edge.
- The MIM generator limits both sides to 30 um and silently draws 30 um when asked for more.
- Each input-pair finger's drain went straight down onto its cascode's source, with no track
  joining the columns. The four casn pieces and the four casp pieces were separate nets, so the
  fingers were not parallel and LVS could not merge them. A Magic extraction of our own had
  hidden this, because Magic joins pieces that carry the same label and each piece was labelled.
- The width was a typing slip in the NAND's column.

## Fix
- Metal1 over each serpentine head, as for the ladder.
- The two rows' gate stubs stand 0.25 um either side of the device's centre. XCMID sits with its
  top plate's contact straight above mid, so the metal4 rises into it from below.
- XCDAMP is drawn with the generator's limits lifted (wmax 0 lmax 0), as the bias and ladder
  scripts lift the resistor width limits.
- casn and casp get a track each in the channel between pair and cascodes, and every finger's
  drain stub has a via onto it. Each inner net is labelled once.
- XRA1P and XRA2P are 0.42 um wide.

## Shown by
`signoff run signoff/sar_comparator.toml --only drc,lvs,pex` passes. LVS now merges the 8 fingers
of each input device, cascode and load into the schematic's single devices, and the 16 string
segments into the two strings, which shows that signoff's LVS merges parallel devices of one
kind and length. The extracted segments are 216.99 um long, the nearest to 217 um that the
serpentine's grid gives.
