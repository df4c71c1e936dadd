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

* The settling is read on the bias's own supply current through VBIAS. The comparator's latch
* shares VDD, and the op can find it in a state that the transient leaves, so the whole supply
* current is no reference.
VBIAS VDD VDDBIAS 0
Xbias VBP VDDBIAS VSS sar_bias
RCMPCLK VSS CMPCLK 1k
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS sar_comparator
CDEC DEC VSS 10f
CWIRE_VBP VBP VSS 5f

* The nodeset steers the op to the live state. With uic ngspice would also start the
* transient from it, so the ic puts the same nodes back at 0 V. vbn and started are labelled
* in the drawn bias, so they keep their names in its extraction.
.nodeset v(VBP)={vdd-1} v(xbias.vbn)=0.5 v(xbias.started)={vdd}
.ic v(VBP)=0 v(xbias.vbn)=0 v(xbias.started)=0

* Trapezoidal integration rings on the supply current once the loop is still.
.option method=gear

.control
set num_threads=1

* live state, the reference of the settling
* The bias draws about 0.35 to 0.75 uA from VBIAS when it runs and only leakage when the loop
* is dead, so 0.1 uA tells the two apart.
op
let live = i(vbias)
if live < 100e-9
  echo "error: the op did not find the live state"
  quit 1
end
let bias_current_ua = live * 1e6
echo "bias_current_ua = $&bias_current_ua"
set final = "$&live"

* ramp from every node at 0 V
save i(vbias)
tran 20n 150u 0 100n uic

* A current still outside the band at 150 us gives settle_us = 150.
let err = abs(i(vbias) / $final - 1)
let outside = err gt 0.02
let settle_us = vecmax(time * outside) * 1e6
let final_error_pct = 100 * err[length(err) - 1]
echo "final_error_pct = $&final_error_pct"
echo "settle_us = $&settle_us"
.endc
.end
