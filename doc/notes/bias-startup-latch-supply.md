# Start-up bench judged on a supply current that the latch shares

## What was seen
Once sar_comparator held both the preamp and the latch on one VDD pin, the startup bench read settle_us = 150 and final_error_pct = 81 at tt (`signoff sim signoff/sar_adc.toml startup --corner tt`, schematic), and 150 and 91 at ff_hot, for a bias that had started. The operating point gave a supply current of 9.17 uA at tt, while the bias alone drew 0.50 uA and the transient ended at 1.75 uA (35.2 and 3.23 uA at ff_hot).

## Cause
The bench took its final value from the whole supply current of the op. The latch now draws from the same VDD as the preamp, and the op lands in a state of the comparator that the transient leaves, so the ramped current never came within 2% of that value. The bias's own current through VBIAS agrees between the op and the end of the transient to within 0.001% at tt, so the extra current is not the bias's.

## Fix
The bench reads only the bias's supply current through VBIAS, for the live-state check (at least 0.1 uA in the op) and for the settling. It reads no device current, so it also runs on the extracted bias. The start-up branch, its leakage and the unit current moved to benches/bias_branch.sp, which runs on the schematic only (`signoff sim benches/characterisation.toml bias_branch`).

## How it was shown
`signoff sim signoff/sar_adc.toml startup --corner tt,ss_cold,ff_hot -j 2` (schematic) now gives settle_us = 10.15, 12.19 and 10.07 with final_error_pct at most 0.015. The extracted bias gives 10.35, 12.27 and 10.15 (`signoff run signoff/sar_bias.toml`). The planted fault still reads 150 at every corner.
