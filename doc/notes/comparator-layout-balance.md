# Comparator layout: unequal latch nodes and a heavy TOP in the first drawing

## What was seen
The first drawing that passed LVS was summed from its extraction
(`signoff extract signoff/sar_comparator.toml sar_comparator`, wiring capacitance to all nets):

| net pair | first drawing (fF) | now (fF) |
|---|---|---|
| OUTP, OUTN | 20.556, 20.542 | 20.488, 20.485 |
| DN, DP (latch) | 13.74, 12.93 | 15.87, 15.99 |
| SETA, SETB | 12.29, 11.23 | 12.78, 12.63 |
| dp, dn (preamp) | 44.30, 41.59 | 41.54, 40.88 |
| TOP, INP | 6.80, 14.15 | 2.05, 11.32 |

OUTP and OUTN matched, but the latch's nodes differed by 6 to 9%, and TOP and INP carried about
20 fF of wiring where the schematic had estimated 1 fF on INP. Every fF on TOP and INP while the
converter decides lowers a = C_dac / (C_dac + C_p), which is already below its budget at ff_hot.

## Cause
- Below the latch quad the TAIL1 track reached out to the tail device on the left only, beside
  DN's track, so DN saw twice DP's length of TAIL1.
- In the regeneration block SETA's track lay beside the DN and DP tracks, and SETB's beside a
  nearly empty row.
- In the preamp's channel dp lay between dn and cm, and dn beside dp only.
- TOP ran 31 um from the switches to a pin at the right edge, beside join_onb for 21 um (2.1 fF).
  INP's riser ran beside VTH's, and its track lay over the VDD well of the tail and pair rows.

## Fix
- Above the quad DN and DP share one track split at the axis. Below it they run on either side of
  TAIL1, which reaches equally far both ways.
- The regeneration block has a second piece of DN and DP below SETB, as long as the first.
- cm lies between dn and dp.
- TOP's pin stands at the switches. INP's track keeps a free row from TAIL and VTH, the two risers
  stand 12 um apart, and the wells stop at the device rows. VTH lies between S2 and s2b over the
  same length, so their opposite edges cancel on it.

## Shown by
The second column of the table, from the same command on the present script.
