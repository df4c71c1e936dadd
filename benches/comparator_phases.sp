Comparator phase sequence and VTH at the first decision, analog top with the drawn core
.include $ROOT/spice/sar_afe.spice
.include $ROOT/build/benches/guard_comparator.spice

* SAMPLE and CMPCLK come from flip-flops of the logic, modelled as sources behind 2 kOhm. SAMPLE
* falls at 1.5 us, CMPCLK is high from 2 to 2.5 us, and SAMPLE rises again at 2.5 us as after
* the last decision. The DAC sits at code 128, so TOP holds VIN at the decision.
.param edge=0.3n

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 0
RVIN VINS VIN 10k

VSAMPLE SAMPLES 0 pwl(0 {vdd} 1.5u {vdd} {1.5u + edge} 0 2.5u 0 {2.5u + edge} {vdd})
RSAMPLE SAMPLES SAMPLE 2k
VCMPCLK CMPCLKS 0 pwl(0 0 2u 0 {2u + edge} {vdd} 2.5u {vdd} {2.5u + edge} 0)
RCMPCLK CMPCLKS CMPCLK 2k
VHIGH HIGH 0 {vdd}
RBP8 HIGH BP_N8 2k
RBP7 0 BP_N7 2k
RBP6 0 BP_N6 2k
RBP5 0 BP_N5 2k
RBP4 0 BP_N4 2k
RBP3 0 BP_N3 2k
RBP2 0 BP_N2 2k
RBP1 0 BP_N1 2k
RBP0 0 BP_N0 2k

* TRIM = 32 through 1 kOhm
RTR5 HIGH TRIM5 1k
RTR4 0 TRIM4 1k
RTR3 0 TRIM3 1k
RTR2 0 TRIM2 1k
RTR1 0 TRIM1 1k
RTR0 0 TRIM0 1k

XAFE VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD 0 sar_afe
CDEC DEC 0 15f

.nodeset v(xafe.vbp)={vdd-1}

.control
set num_threads=1
save v(VDD) v(SAMPLE) v(CMPCLK) v(DEC) v(xafe.vth) v(xafe.top)
save v(xafe.xcomparator.xpreamp.rst_on) v(xafe.xcomparator.xpreamp.rst_onb) v(xafe.xcomparator.xpreamp.s2)
save v(xafe.xcomparator.xpreamp.join_on) v(xafe.xcomparator.xpreamp.join_onb)

* Switch levels: a gate is taken as off from 10% of VDD inside its off rail, and as starting to
* conduct once it leaves that rail by 10%. For the switches on VTH, TOP and mid, whose channels
* sit between 0 and 1.2 V, that is at least 0.2 V of gate drive short of conduction either way.
let gap_fall_min = 1e3
let gap_rise_min = 1e3
let vth_kick_max = 0
let k = 0
foreach vin 0 0.6 1.2
  let k = k + 1
  alter VVIN dc = $vin
  tran 1n 2.8u

  let t_sample = -1
  let t_rst_n = -1
  let t_rst_p = -1
  let t_leave_start = -1
  let t_leave = -1
  let t_join_n = -1
  let t_join_p = -1
  let t_release = -1
  let t_unjoin_n = -1
  let t_unjoin_p = -1
  let t_back = -1
  let t_close_n = -1
  let t_close_p = -1
  let vth_hold = -1
  let vth_decision = -1
  let dec_level = -1
  meas tran supply find v(VDD) at=1u
  let level = supply/2
  set half = "$&level"
  let level = supply/10
  set low = "$&level"
  let level = supply*0.9
  set high = "$&level"

  * SAMPLE falls
  meas tran t_sample when v(SAMPLE)=$half fall=1
  meas tran t_rst_n when v(xafe.xcomparator.xpreamp.rst_on)=$low fall=1
  meas tran t_rst_p when v(xafe.xcomparator.xpreamp.rst_onb)=$high rise=1
  meas tran t_leave_start when v(xafe.xcomparator.xpreamp.s2)=$high fall=1
  meas tran t_leave when v(xafe.xcomparator.xpreamp.s2)=$low fall=1
  meas tran t_join_n when v(xafe.xcomparator.xpreamp.join_on)=$low rise=1
  meas tran t_join_p when v(xafe.xcomparator.xpreamp.join_onb)=$high fall=1

  * SAMPLE rises
  meas tran t_release when v(SAMPLE)=$half rise=1
  meas tran t_unjoin_n when v(xafe.xcomparator.xpreamp.join_on)=$low fall=1
  meas tran t_unjoin_p when v(xafe.xcomparator.xpreamp.join_onb)=$high rise=1
  meas tran t_back when v(xafe.xcomparator.xpreamp.s2)=$low rise=1
  meas tran t_close_n when v(xafe.xcomparator.xpreamp.rst_on)=$low rise=1
  meas tran t_close_p when v(xafe.xcomparator.xpreamp.rst_onb)=$high fall=1

  * VTH before the hold and at the decision instant
  meas tran vth_hold find v(xafe.vth) at=1.45u
  meas tran vth_decision find v(xafe.vth) when v(CMPCLK)=$half rise=1
  meas tran dec_level find v(DEC) at=2.45u

  let failed = (t_sample lt 0) + (t_rst_n lt 0) + (t_rst_p lt 0) + (t_leave_start lt 0) + (t_leave lt 0) + (t_join_n lt 0) + (t_join_p lt 0)
  let failed = failed + (t_release lt 0) + (t_unjoin_n lt 0) + (t_unjoin_p lt 0) + (t_back lt 0) + (t_close_n lt 0) + (t_close_p lt 0)
  let failed = failed + (vth_hold lt 0) + (vth_decision lt 0) + (dec_level lt 0)
  if failed > 0
    echo "error: a measure failed at VIN = $vin"
    quit 1
  end
  if $vin < 0.3 and dec_level > $half
    echo "error: VIN = $vin decided 1"
    quit 1
  end
  if $vin > 0.9 and dec_level < $half
    echo "error: VIN = $vin decided 0"
    quit 1
  end

  * times from the SAMPLE edge at the preamp pin, in ns
  let reset_open_ns = (max(t_rst_n, t_rst_p) - t_sample)*1e9
  let leave_start_ns = (t_leave_start - t_sample)*1e9
  let leave_ns = (t_leave - t_sample)*1e9
  let join_ns = (min(t_join_n, t_join_p) - t_sample)*1e9
  let gap_fall_ns = join_ns - leave_ns
  let unjoin_ns = (max(t_unjoin_n, t_unjoin_p) - t_release)*1e9
  let back_ns = (t_back - t_release)*1e9
  let reset_close_ns = (min(t_close_n, t_close_p) - t_release)*1e9
  let gap_rise_ns = back_ns - unjoin_ns
  let vth_kick_mv = (vth_decision - vth_hold)*1e3
  echo "reset_open_ns_$&k = $&reset_open_ns"
  echo "leave_start_ns_$&k = $&leave_start_ns"
  echo "leave_ns_$&k = $&leave_ns"
  echo "join_ns_$&k = $&join_ns"
  echo "gap_fall_ns_$&k = $&gap_fall_ns"
  echo "unjoin_ns_$&k = $&unjoin_ns"
  echo "back_ns_$&k = $&back_ns"
  echo "reset_close_ns_$&k = $&reset_close_ns"
  echo "gap_rise_ns_$&k = $&gap_rise_ns"
  echo "vth_kick_mv_$&k = $&vth_kick_mv"
  if gap_fall_ns < gap_fall_min
    let gap_fall_min = gap_fall_ns
  end
  if gap_rise_ns < gap_rise_min
    let gap_rise_min = gap_rise_ns
  end
  if abs(vth_kick_mv) > abs(vth_kick_max)
    let vth_kick_max = vth_kick_mv
  end
end

echo "gap_fall_min_ns = $&gap_fall_min"
echo "gap_rise_min_ns = $&gap_rise_min"
echo "vth_kick_worst_mv = $&vth_kick_max"
.endc
.end
