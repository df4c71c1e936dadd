comparator with offset storage, from TOP to DEC, with its bias and threshold
.include $ROOT/build/benches/guard_latch.spice

.param vtop=0.6 edge=0.3n

* supplies, reference and trim at mid-scale
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VHIGH TRIMH 0 {vdd}
RTRIM5 TRIMH TRIM5 1k
RTRIM4 0 TRIM4 1k
RTRIM3 0 TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* TOP through the 10 kOhm source, loaded by about 3.9 pF of MIM as the array would
VTOP TOPS 0 {vtop}
RTOP TOPS TOP 10k
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* SAMPLE and CMPCLK as the logic drives them, behind the 2 kOhm of a dfrtp_1, with the timing of
* a conversion: the hold at 0.5 us, the first decision at 1 us, where the step guard sits.
* VHOLD pulls SAMPLE low for the small-signal run.
VSAMPLE SAMPLES SAMPLEL pwl(0 {vdd} 0.5u {vdd} {0.5u + edge} 0)
VHOLD SAMPLEL 0 0
RSAMPLE SAMPLES SAMPLE 2k
VCMPCLK CMPCLKS 0 pwl(0 0 1u 0 {1u + edge} {vdd})
RCMPCLK CMPCLKS CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CWIRE_TOP TOP 0 2f ; estimated wire load, core to preamp
CWIRE_VTH VTH 0 5f ; estimated wire load, threshold to preamp
CWIRE_VBP VBP 0 5f ; estimated wire load, bias to preamp tail
CDEC DEC 0 15f

* bias in its live state, and every decision from DEC = 0
.nodeset v(VBP)={vdd-1} v(xbias.vbn)=0.5 v(xbias.started)={vdd}
.nodeset v(xcomparator.xlatch.hold)=0 v(xcomparator.xlatch.holdb)={vdd}
.ic v(xcomparator.xlatch.hold)=0 v(xcomparator.xlatch.holdb)={vdd}

* The default reltol lets the long steps of the hold sequence move the stored offset by
* 0.3 mV at the input. With 1e-4 the trip point matches a run at 50 ps steps throughout.
.option reltol=1e-4

.control
set num_threads=1
option sparse

* bias point while tracking
op
* A live bias holds VBP 0.7 V or more below VDD; a dead one leaves it near VDD. The tail
* current itself is a device current, which the bias_branch bench reads on the schematic.
let bias_vsg = v(VDD) - v(VBP)
if bias_vsg < 0.3
  echo "comparator: VBP sits at VDD at the operating point, the bias is off"
  quit 1
end
let headroom_v = v(VDD) - v(xcomparator.xpreamp.tail)
let pair_vsd = v(xcomparator.xpreamp.tail) - v(xcomparator.xpreamp.casp)
let cascode_vsd = v(xcomparator.xpreamp.casp) - v(xcomparator.xpreamp.dp)
let output_cm_v = v(xcomparator.xpreamp.cm)
let reset_level_v = v(xcomparator.xpreamp.mid)
echo "bias_vsg = $&bias_vsg"
echo "headroom_v = $&headroom_v"
echo "pair_vsd = $&pair_vsd"
echo "cascode_vsd = $&cascode_vsd"
echo "output_cm_v = $&output_cm_v"
echo "reset_level_v = $&reset_level_v"
set vfull = "$&v(VDD)"
let half = v(VDD)/2
set vhalf = "$&half"
let vth_op = v(VTH)
set vth0 = "$&vth_op"

* gain from TOP to the latch inputs, join closed, reset open
* The ratio to v(TOP) leaves out the pole of the 10 kOhm source on the array. The gain is
* taken at its peak, since the floating latch inputs, whose only DC path is the leakage of
* the reset switches, make a high-pass at the low end.
alter VHOLD dc = -$vfull
alter VTOP dc = $vth0
alter VTOP ac = 1
ac dec 20 1k 1g
let gain_curve = mag((v(xcomparator.outp) - v(xcomparator.outn))/(v(TOP) - v(VTH)))
let gain = vecmax(gain_curve)
let corner_level = gain/sqrt(2)
let f3db = -1
meas ac f3db when gain_curve=corner_level fall=1
if f3db < 0
  echo "comparator: the gain does not fall by 3 dB below 1 GHz"
  quit 1
end
let bandwidth_mhz = f3db/1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
alter VHOLD dc = 0
alter VTOP ac = 0

* trip point, by bisection on single decisions, each from a fresh hold
* Each decision must be resolved by the end of the guarded window, because one still
* balanced there would be finished on long steps and decided by integration error.
save v(DEC) v(xcomparator.xlatch.seta) v(xcomparator.xlatch.setb)
set low = -0.02
set high = 0.02
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = ($low + $high)/2
  let vin = $vth0 + mid
  set mid = "$&mid"
  alter VTOP dc = $&vin
  tran 10n 1.041u
  let last = length(time) - 1
  let apart = abs(v(xcomparator.xlatch.seta)[last] - v(xcomparator.xlatch.setb)[last])
  if apart < $vhalf
    echo "comparator: decision $k at $mid V unresolved 40 ns after CMPCLK"
    quit 1
  end
  if v(DEC)[last] > $vhalf
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
if $low = -0.02
  echo "comparator: the trip point is below the search range"
  quit 1
end
if $high = 0.02
  echo "comparator: the trip point is above the search range"
  quit 1
end
let trip = ($low + $high)/2
let offset_mv = trip*1e3
echo "offset_mv = $&offset_mv"
let vin = $vth0 + trip + 0.47m
set vin = "$&vin"

* one decision 0.1 LSB above the trip, with the phase sequence and VTH
save v(DEC) v(CMPCLK) v(SAMPLE) v(VTH) v(xcomparator.xpreamp.rst_on) v(xcomparator.xpreamp.s2) v(xcomparator.xpreamp.join_on)
alter VTOP dc = $vin
tran 10n 1.041u
let last = length(time) - 1
if v(DEC)[last] < $vhalf
  echo "comparator: the +0.1 LSB decision came out 0"
  quit 1
end
meas tran t_sample when v(SAMPLE)=$vhalf fall=1
meas tran t_reset when v(xcomparator.xpreamp.rst_on)=$vhalf fall=1
meas tran t_leave when v(xcomparator.xpreamp.s2)=$vhalf fall=1
meas tran t_join when v(xcomparator.xpreamp.join_on)=$vhalf rise=1
meas tran t_clock when v(CMPCLK)=$vhalf rise=1
meas tran t_dec when v(DEC)=$vhalf rise=1
meas tran vth_track find v(VTH) at=0.49u
meas tran vth_clock find v(VTH) when v(CMPCLK)=$vhalf rise=1
let tdec_ns = (t_dec - t_clock)*1e9
let reset_open_ns = (t_reset - t_sample)*1e9
let vth_open_ns = (t_leave - t_sample)*1e9
let join_close_ns = (t_join - t_sample)*1e9
let break_ns = join_close_ns - vth_open_ns
let vth_kick_uv = abs(vth_clock - vth_track)*1e6
echo "tdec_ns = $&tdec_ns"
echo "reset_open_ns = $&reset_open_ns"
echo "vth_open_ns = $&vth_open_ns"
echo "join_close_ns = $&join_close_ns"
echo "break_ns = $&break_ns"
echo "vth_kick_uv = $&vth_kick_uv"
.endc
.end
