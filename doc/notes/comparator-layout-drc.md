# Comparator layout: DRC errors of the first drawing

## What was seen
`signoff run signoff/sar_comparator.toml --only drc` failed on the latch's logic rows and on the
phase generator as they were added: metal1 spacing (m1.2, 16 places in KLayout's deck, 40 in
Magic's) at every device with L = 0.35 um, metal1 with holes (m1.7), metal3 spacing (m3.2) between
via pads on one track, metal3 minimum area (m3.6) at the via stacks to the reset switches' metal4
and at the CLKB riser, and metal2 spacing (m2.2) between the DEC riser and a gate jog.

## Cause
- A source on the supply was strapped straight up to the rail next to the ring's own strap at the
  device's centre. At L = 0.35 um the two metal1 lines stood 0.055 um apart.
- The tracks were 0.3 um wide, narrower than the 0.33 um of a via2 pad, so two pads close together
  on one track left a notch between them.
- A stack of via2 and via3 pads alone has less than 0.24 um² of metal3, and the CLKB riser landed
  on a track that had no length beyond its pad.
- The DEC riser stood 0.12 um from the gate jog via of the output buffer.

## Fix
A supply contact is strapped to its own ring, which the ring strap joins to the rail. Tracks are
0.34 um wide. Each stack has a 0.6 x 0.5 um metal3 pad, and the CLKB track runs 1 um past its
riser. The DEC riser moved 0.5 um out.

## Shown by
`signoff run signoff/sar_comparator.toml --only drc` reports no violation in either deck.
