comparator testbench, preamp into StrongARM latch

.param vcm=0.6 decinit=0

* supplies, split so that the preamp tail and the latch are measured apart
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* bias stimulus, one diode-connected unit device
IBIAS vbp 0 0.25u
XBIAS vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs through the source impedance
VINP inps 0 {vcm}
RINP inps inp 10k
VINN inns 0 {vcm}
RINN inns inn 10k

* clock, high for 500 ns from 20 ns in every 1 us
VCLK clks 0 pulse(0 {vdd} 20n 5n 5n 495n 1u)
RCLK clks cmpclk 1k

XPRE inp inn outp outn vbp vddp 0 sar_preamp
XLAT outp outn cmpclk dec vddl 0 sar_latch
CWIRE_OUTP outp 0 2f ; estimated wire load, preamp to latch
CWIRE_OUTN outn 0 2f ; estimated wire load, preamp to latch

* flip-flop D input and output pin
CDEC dec 0 5f

* state of the set-reset latch at the start, opposite to the decision under test
.nodeset v(xlat.hold)=0 v(xlat.holdb)={vdd}
.ic v(xlat.hold)={decinit} v(xlat.holdb)={vdd-decinit}

.control
set num_threads=1
option sparse

* operating point at INP = INN
op
let tail_ua = -i(vddp)*1e6
let headroom_v = v(vddp) - v(xpre.tail)
let cm_v = (v(outp) + v(outn))/2
let half = v(vddp)/2
set vfull = "$&v(vddp)"
set vhalf = "$&half"
echo "tail_ua = $&tail_ua"
echo "headroom_v = $&headroom_v"
echo "output_cm_v = $&cm_v"

* gain over the linear range
dc vinp 0.54 0.66 0.5m
let vod = v(outp) - v(outn)
let slope = deriv(vod)
meas dc slope_mid find slope at=0.6
meas dc slope_low find slope at=0.55
meas dc slope_high find slope at=0.65
meas dc vod_zero find vod at=0.6
let preamp_offset_mv = -1e3*vod_zero/slope_mid
echo "gain = $&slope_mid"
echo "gain_low = $&slope_low"
echo "gain_high = $&slope_high"
echo "preamp_offset_mv = $&preamp_offset_mv"

* trip point, bisection on single decisions from DEC = 0
* The 50 ps step limit is needed through every decision. With longer steps the
* integration holds DECN and DECP at their balance point for tens of ns and the
* decision comes out of numerical error instead of the input.
set low = -0.04
set high = 0.04
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mid = ($low + $high)/2
  let vin = 0.6 + mid
  set mid = "$&mid"
  alter @vinp[dc] = $&vin
  tran 5p 60n 0 50p
  meas tran dec_end find v(dec) at=55n
  if dec_end > $vhalf
    set high = $mid
  else
    set low = $mid
  end
end
let trip = ($low + $high)/2
let offset_mv = trip*1e3
let vin = 0.6 + trip + 0.47m
set vin_pos = "$&vin"
let vin = 0.6 + trip - 0.47m
set vin_neg = "$&vin"
echo "offset_mv = $&offset_mv"

* +0.1 LSB from DEC = 0, then two more cycles
alter @vinp[dc] = $vin_pos
tran 5p 2.1u 0 50p
meas tran clk_rise when v(cmpclk)=$vhalf rise=1
meas tran dec_rise when v(dec)=$vhalf rise=1
meas tran dec_min min v(dec) from=100n to=2.1u
meas tran ilatch avg i(vddl) from=10n to=2.01u
meas tran ipreamp avg i(vddp) from=10n to=2.01u
let tdec = (dec_rise - clk_rise)*1e9
let supply = -(ilatch + ipreamp)*1e6
let latch = -ilatch*$vfull*1e6
let held = dec_min/$vfull
set tdec_pos = "$&tdec"
set supply_ua = "$&supply"
set latch_uw = "$&latch"
set held_pos = "$&held"

* -0.1 LSB from DEC = 1, then two more cycles
alterparam decinit = $vfull
reset
alter @vinp[dc] = $vin_neg
tran 5p 2.1u 0 50p
meas tran clk_rise when v(cmpclk)=$vhalf rise=1
meas tran dec_fall when v(dec)=$vhalf fall=1
meas tran dec_max max v(dec) from=100n to=2.1u
let tdec = (dec_fall - clk_rise)*1e9
let held = 1 - dec_max/$vfull
set tdec_neg = "$&tdec"
set held_neg = "$&held"

* DEC must hold both decisions through the later cycles
if $held_pos < 0.9
  echo "comparator: DEC lost the +0.1 LSB decision"
  let fail = decision_not_held
end
if $held_neg < 0.9
  echo "comparator: DEC lost the -0.1 LSB decision"
  let fail = decision_not_held
end

echo "tdec_pos_ns = $tdec_pos"
echo "tdec_neg_ns = $tdec_neg"
echo "supply_ua = $supply_ua"
echo "latch_uw = $latch_uw"
.endc
.end
