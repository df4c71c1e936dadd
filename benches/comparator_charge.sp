Charge that the comparator input draws from TOP over a conversion, against V(TOP)

.param vstart=0 vend=0.6 edge=0.3n

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* trim at mid-scale
VHIGH TRIMH 0 {vdd}
RTRIM5 TRIMH TRIM5 1k
RTRIM4 0 TRIM4 1k
RTRIM3 0 TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* TOP and its twin without the comparator, each through 100 Ohm onto about 3.9 pF of MIM as the
* array. They hold vstart through the hold and the join, and move to VTH at 2 us as at the end
* of a search. The twin's charge is subtracted, so only the comparator's is left.
VTOP TOPS 0 pwl(0 {vstart} 2u {vstart} 2.005u {vend})
RTOP TOPS TOP 100
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
VTWIN TWINS 0 pwl(0 {vstart} 2u {vstart} 2.005u {vend})
RTWIN TWINS TWIN 100
XCTWIN TWIN 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* SAMPLE falls at 1.5 us behind the 2 kOhm of a flip-flop; CMPCLK stays low
VSAMPLE SAMPLES 0 pwl(0 {vdd} 1.5u {vdd} {1.5u + edge} 0)
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CWIRE_TOP TOP 0 2f ; estimated wire load
CWIRE_VTH VTH 0 5f ; estimated wire load
CWIRE_VBP VBP 0 5f ; estimated wire load
CDEC DEC 0 15f

.nodeset v(VBP)={vdd-1}

* The comparator's share is a few fC of the 2 pC that each source delivers, so the solution is
* held far tighter than usual.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

.control
set num_threads=1
save i(VTOP) i(VTWIN) v(SAMPLE) v(VTH) v(VDD) v(TOP)

* C_dac 3.9 pF, LSB 4.6875 mV; these are made before any analysis so that every run sees them
let unit = 3.9e-12*4.6875e-3
let charges = vector(13)
let k = 0

* VTH while tracking, where the search ends
op
let level = v(VTH)
set vth0 = "$&level"
echo "vth_v = $vth0"

foreach vtop 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vstart = $vtop
  alterparam vend = $vth0
  reset
  tran 1n 3u

  let q_top = 1
  let q_twin = 1
  let sample_level = 1e3
  let top_end = 1e3
  meas tran sample_level find v(SAMPLE) at=1.9u
  meas tran top_end find v(TOP) at=2.99u
  meas tran q_top integ i(VTOP) from=1u to=3u
  meas tran q_twin integ i(VTWIN) from=1u to=3u
  if (q_top eq 1) or (q_twin eq 1) or (sample_level eq 1e3) or (top_end eq 1e3)
    echo "error: a measure failed at V(TOP) = $vtop"
    quit 1
  end
  if sample_level > 0.1
    echo "error: SAMPLE did not fall"
    quit 1
  end

  * the source current is negative when it delivers charge
  let q_lsb = (q_twin - q_top)/unit
  let charges[k] = q_lsb
  let q_fc = (q_twin - q_top)*1e15
  echo "charge_fc_$&k = $&q_fc"
  echo "charge_lsb_$&k = $&q_lsb"
  let k = k + 1
end

* bow: largest distance from the line through the two ends
let index = vector(13)
let line = charges[0] + (charges[12] - charges[0])*index/12
let bow = vecmax(abs(charges - line))
echo "bow_lsb = $&bow"
.endc
.end
