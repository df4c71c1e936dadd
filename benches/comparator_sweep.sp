comparator sign over the whole input range, INN at VREF/2

.param decinit=0

* supplies
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* bias stimulus, one diode-connected unit device
IBIAS vbp 0 0.25u
XBIAS vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs through the source impedance
VINP inps 0 0.6
RINP inps inp 10k
VINN inns 0 0.6
RINN inns inn 10k

* clock, first rising edge at 20 ns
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

* preamp output over 0 to 1.2 V
dc vinp 0 1.2 5m
let vod = v(outp) - v(outn)
let dev = v(inps) - 0.6
let wrong = ((vod*dev) lt 0) and (abs(dev) gt 2m)
let preamp_errors = mean(wrong)*length(wrong)
meas dc vod_min_above min vod from=0.65 to=1.2
meas dc vod_max_below max vod from=0 to=0.55
let above_mv = vod_min_above*1e3
let below_mv = vod_max_below*1e3
echo "preamp_sign_errors = $&preamp_errors"
echo "vod_min_above_mv = $&above_mv"
echo "vod_max_below_mv = $&below_mv"

* one decision at each input, starting from the opposite DEC
set latch_errors = 0
foreach vin 0 0.1 0.3 0.5 0.55 0.65 0.7 0.9 1.1 1.2
  if $vin lt 0.6
    alterparam decinit = $vfull
  else
    alterparam decinit = 0
  end
  reset
  alter @vinp[dc] = $vin
  tran 5p 60n 0 50p
  meas tran dec_end find v(dec) at=55n
  let high = dec_end gt $vhalf
  let want = $vin gt 0.6
  if high ne want
    echo "comparator: wrong decision at INP = $vin"
    let errors = $latch_errors + 1
    set latch_errors = "$&errors"
  end
end
echo "decision_errors = $latch_errors"
.endc
.end
