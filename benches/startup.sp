Bias start-up from a 10 us supply ramp

* supplies, ramped for the transient and at their DC values for the op
VSUP VDDS 0 DC {vdd} PWL(0 0 10u {vdd})
RSUP VDDS VDD 10
VREFS VREFS 0 DC {vref} PWL(0 0 10u {vref})
RREF VREFS VREF 1k
VGND VSS 0 0

* preamp inputs at VREF/2 through 10 kOhm
RMID1 VREF VMID 1meg
RMID2 VMID VSS 1meg
RTOP VMID TOP 10k
RVTH VMID VTH 10k

* SAMPLE high, the tracking state, ramped with the supply
VSAMPLE SAMPLES 0 DC {vdd} PWL(0 0 10u {vdd})
RSAMPLE SAMPLES SAMPLE 1k

* current probe: the bias alone from VDD
VBIAS VDD VDDBIAS 0
Xbias VBP VDDBIAS VSS sar_bias
RCMPCLK VSS CMPCLK 1k
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS sar_comparator
CDEC DEC VSS 10f
CWIRE_VBP VBP VSS 5f

* The nodeset steers the op to the live state. With uic ngspice would also start the
* transient from it, so the ic puts the same nodes back at 0 V.
.nodeset v(VBP)={vdd-1} v(xbias.vbn)=0.5 v(xbias.started)={vdd}
.ic v(VBP)=0 v(xbias.vbn)=0 v(xbias.started)=0

* Trapezoidal integration rings on the supply current once the loop is still.
.option method=gear

.control
set num_threads=1

* live state
op
let ilive = -i(vsup)
let iref = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
if iref < 50e-9
  echo "error: the op did not find the live state"
  quit 1
end

* Each start-up current is taken as channel, drain junction and GIDL added in
* magnitude, since the junction leakage of XSI outweighs its channel.
let xsi = abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[igidl])
let xss = abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[igidl])
let live_current_ua = ilive * 1e6
let leak_pct = 100 * xsi / iref
let unit_current_ua = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] * 1e6
let bias_current_ua = i(vbias) * 1e6
let startup_branch_pct = 100 * (xss + xsi) / iref
echo "live_current_ua = $&live_current_ua"
echo "leak_pct = $&leak_pct"
echo "unit_current_ua = $&unit_current_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "startup_branch_pct = $&startup_branch_pct"
set live = "$&ilive"

* ramp from every node at 0 V
save i(vsup)
tran 20n 150u 0 100n uic

* A current still outside the band at 150 us gives settle_us = 150.
let err = abs(-i(vsup) / $live - 1)
let outside = err gt 0.02
let settle_us = vecmax(time * outside) * 1e6
let final_error_pct = 100 * err[length(err) - 1]
echo "final_error_pct = $&final_error_pct"
echo "settle_us = $&settle_us"
.endc
.end
