comparator recovery, 0.1 LSB decisions right after large opposite ones

* pattern = 1 applies the input steps below, pattern = 0 holds INP at 0.6 V
.param pattern=0 decinit=0 small=0.47m large=0.3

* supplies
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* bias stimulus, one diode-connected unit device
IBIAS vbp 0 0.25u
XBIAS vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input steps at the falling clock edges, where the converter switches its DAC
VSTEP steps 0 pwl(0 {0.6-pattern*large} 520n {0.6-pattern*large} 525n {0.6+pattern*small}
+ 1.52u {0.6+pattern*small} 1.525u {0.6+pattern*large}
+ 2.52u {0.6+pattern*large} 2.525u {0.6-pattern*small})
VTRIP inps steps 0
RINP inps inp 10k
VINN inns 0 0.6
RINN inns inn 10k

* clock, rising at 20 ns in every 1 us
VCLK clks 0 pulse(0 {vdd} 20n 5n 5n 495n 1u)
RCLK clks cmpclk 1k

XPRE inp inn outp outn vbp vddp 0 sar_preamp
XLAT outp outn cmpclk dec vddl 0 sar_latch
CWIRE_OUTP outp 0 2f ; estimated wire load, preamp to latch
CWIRE_OUTN outn 0 2f ; estimated wire load, preamp to latch
CDEC dec 0 5f

* state of the set-reset latch at the start
.nodeset v(xlat.hold)=0 v(xlat.holdb)={vdd}
.ic v(xlat.hold)={decinit} v(xlat.holdb)={vdd-decinit}

.control
set num_threads=1
op
set vfull = "$&v(vddp)"
let half = v(vddp)/2
set vhalf = "$&half"

* trip point, bisection on single decisions from DEC = 0
* The 50 ps step limit is needed through every decision, see the comparator bench.
set low = -0.04
set high = 0.04
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter @vtrip[dc] = $mid
  tran 5p 60n 0 50p
  meas tran dec_end find v(dec) at=55n
  if dec_end > $vhalf
    set high = $mid
  else
    set low = $mid
  end
end
let trip = ($low + $high)/2
set trip = "$&trip"

* four cycles: -large, +small, +large, -small around the trip point
alterparam pattern = 1
alterparam decinit = $vfull
reset
alter @vtrip[dc] = $trip
tran 5p 3.1u 0 50p
meas tran dec_1 find v(dec) at=500n
meas tran dec_2 find v(dec) at=1.5u
meas tran dec_3 find v(dec) at=2.5u
meas tran dec_4 find v(dec) at=3.09u
meas tran clk_2 when v(cmpclk)=$vhalf rise=2
meas tran clk_4 when v(cmpclk)=$vhalf rise=4
meas tran rise_2 when v(dec)=$vhalf rise=1
meas tran fall_4 when v(dec)=$vhalf fall=2
let errors = (dec_1 gt $vhalf) + (dec_2 lt $vhalf) + (dec_3 lt $vhalf) + (dec_4 gt $vhalf)
let t_pos = (rise_2 - clk_2)*1e9
let t_neg = (fall_4 - clk_4)*1e9
echo "recovery_errors = $&errors"
echo "tdec_pos_after_large_ns = $&t_pos"
echo "tdec_neg_after_large_ns = $&t_neg"
.endc
.end
