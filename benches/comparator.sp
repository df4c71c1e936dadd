comparator with offset storage, from TOP to DEC, with its bias and threshold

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

* SAMPLE falls at 0.2 us and CMPCLK rises at 0.7 us, both behind the 2 kOhm of a dfrtp_1.
* VSAMPLE2 pulls SAMPLE low for the small-signal runs.
VSAMPLE SAMPLES SAMPLE2 pwl(0 {vdd} 0.2u {vdd} {0.2u + edge} 0)
VSAMPLE2 SAMPLE2 0 0
RSAMPLE SAMPLES SAMPLE 2k
VCMPCLK CMPCLKS 0 pwl(0 0 0.7u 0 {0.7u + edge} {vdd})
RCMPCLK CMPCLKS CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xpreamp TOP VTH SAMPLE OUTP OUTN VBP VDD 0 sar_preamp
Xlatch OUTP OUTN CMPCLK SAMPLE DEC VDD 0 sar_latch
CWIRE_TOP TOP 0 5f ; estimated wire load
CWIRE_VTH VTH 0 5f ; estimated wire load
CWIRE_OUTP OUTP 0 2f ; estimated wire load
CWIRE_OUTN OUTN 0 2f ; estimated wire load
CDEC DEC 0 15f

.control
set num_threads=1
option sparse

* bias point while tracking
op
let tail_ua = -@m.xpreamp.xtail1.msky130_fd_pr__pfet_01v8[id]*5e6
let headroom_v = v(VDD) - v(xpreamp.tail)
let pair_vsd = v(xpreamp.tail) - v(xpreamp.casp)
let cascode_vsd = v(xpreamp.casp) - v(xpreamp.dp)
let output_cm_v = v(xpreamp.cm)
let reset_level_v = v(xpreamp.mid)
set vfull = "$&v(VDD)"
let half = v(VDD)/2
set vhalf = "$&half"
let vth0 = v(VTH)
set vth0 = "$&vth0"
echo "tail_ua = $&tail_ua"
echo "headroom_v = $&headroom_v"
echo "pair_vsd = $&pair_vsd"
echo "cascode_vsd = $&cascode_vsd"
echo "output_cm_v = $&output_cm_v"
echo "reset_level_v = $&reset_level_v"

* gain at the latch inputs with INP on TOP
alter VSAMPLE2 dc = -$vfull
alter VTOP dc = $vth0
alter VTOP ac = 1
op
ac dec 20 10k 100meg
let g = mag(v(OUTP) - v(OUTN))
meas ac gain_latch find g at=10k
let g3 = gain_latch/sqrt(2)
meas ac f3db when g=g3 fall=1
let f3db_mhz = f3db/1e6
echo "gain_latch = $&gain_latch"
echo "bandwidth_mhz = $&f3db_mhz"
alter VSAMPLE2 dc = 0
alter VTOP ac = 0

* trip point, bisection on single decisions from a fresh hold each time
* The 50 ps step limit keeps the latch from resolving on integration error.
set low = -0.03
set high = 0.03
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mid = ($low + $high)/2
  let vin = $vth0 + mid
  set mid = "$&mid"
  alter VTOP dc = $&vin
  tran 20p 0.8u 0 50p
  meas tran dec_end find v(DEC) at=0.79u
  if dec_end > $vhalf
    set high = $mid
  else
    set low = $mid
  end
end
let trip = ($low + $high)/2
let offset_mv = trip*1e3
echo "offset_mv = $&offset_mv"

* one decision 0.1 LSB above the trip, with the phase sequence and VTH at the decision
let vin = $vth0 + trip + 0.47m
alter VTOP dc = $&vin
tran 20p 0.8u 0 50p
meas tran dec_end find v(DEC) at=0.79u
if dec_end < $vhalf
  echo "comparator: the +0.1 LSB decision came out 0"
  quit 1
end
meas tran t_clock when v(CMPCLK)=$vhalf rise=1
meas tran t_dec when v(DEC)=$vhalf rise=1
meas tran t_sample when v(SAMPLE)=$vhalf fall=1
meas tran t_reset when v(xpreamp.rst_on)=$vhalf fall=1
meas tran t_leave when v(xpreamp.s1)=$vhalf fall=1
meas tran t_join when v(xpreamp.join_on)=$vhalf rise=1
meas tran vth_hold find v(VTH) at=0.19u
meas tran vth_decision find v(VTH) at=0.7u
let tdec_ns = (t_dec - t_clock)*1e9
let reset_ns = (t_reset - t_sample)*1e9
let leave_ns = (t_leave - t_sample)*1e9
let join_ns = (t_join - t_sample)*1e9
let vth_kick_mv = (vth_decision - vth_hold)*1e3
echo "tdec_ns = $&tdec_ns"
echo "reset_open_ns = $&reset_ns"
echo "vth_open_ns = $&leave_ns"
echo "join_close_ns = $&join_ns"
echo "vth_kick_mv = $&vth_kick_mv"
.endc
.end
