# SAR logic: a START that rises just before DONE

## Problem

The first version of the START path took a new START on `start_sync & ~start_last`, the plain
edge detector behind the two-flip-flop synchroniser. The synchroniser shows START two cycles late,
so a START that rose in the last two cycles of a conversion reached `start_sync` only after DONE
had risen. The converter was idle by then and took it as a new START, although it had risen during
the conversion. A host that raises START for the next frame a little early would then get an extra
conversion.

## Fix

The edge detector is replaced by an `armed` flag. It is set only by a low `start_sync` sample that
was taken after the converter went idle (`armed <= was_idle & ~start_sync`, with `was_idle` the
idle state one cycle earlier), and a START is accepted on `idle & armed & start_sync`. A START
whose rising edge comes before the edge that raises DONE is never armed until it goes low again.
The accepting edge is unchanged: a START rising between edges 0 and 1 still drops SAMPLE and DONE
at edge 3. It costs one flip-flop.

## How it shows

Case `2_start_during_conversion` of the logic testbench raises a second START from 2.7 us down
to 0.1 us before DONE and holds it for 16 cycles. It must give exactly one conversion, and a START
rising 0.3 us after DONE must give a second one. With the plain edge detector restored in a
scratch copy of the RTL (`armed <= ~start_sync`), the case fails with 4 errors. Each START that
rose less than two cycles before DONE (1.7, 0.7, 0.3 and 0.1 us) gave a second conversion:

```
iverilog -g2012 -Wno-timescale -o build/dev/logic/mut/arm_plain.vvp \
    tests/logic/sar_logic_tb.sv build/dev/logic/mut/arm_plain.sv
vvp -n build/dev/logic/mut/arm_plain.vvp
```

The fixed RTL passes every case, in RTL and in the mapped netlist (`python -m pytest
tests/test_logic.py`).
