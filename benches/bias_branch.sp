Bias start-up branch and unit current from device currents, schematic only

* Device currents are read by instance name, which an extracted bias no longer has, so this
* bench runs on the schematic of sar_bias only. The fixture is that of the startup bench.

* supplies at their DC values
VSUP VDDS 0 {vdd}
RSUP VDDS VDD 10
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VGND VSS 0 0

* preamp inputs at VREF/2 through 10 kOhm
RMID1 VREF VMID 1meg
RMID2 VMID VSS 1meg
RTOP VMID TOP 10k
RVTH VMID VTH 10k

* SAMPLE high, the tracking state
VSAMPLE SAMPLES 0 {vdd}
RSAMPLE SAMPLES SAMPLE 1k

VBIAS VDD VDDBIAS 0
Xbias VBP VDDBIAS VSS sar_bias
RCMPCLK VSS CMPCLK 1k
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD VSS sar_comparator
CDEC DEC VSS 10f
CWIRE_VBP VBP VSS 5f

* live state
.nodeset v(VBP)={vdd-1} v(xbias.vbn)=0.5 v(xbias.started)={vdd}

.control
set num_threads=1

op
let iref = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
if iref < 50e-9
  echo "error: the op did not find the live state"
  quit 1
end

* Each start-up current is taken as channel, drain junction and GIDL added in
* magnitude, since the junction leakage of XSI outweighs its channel.
let xsi = abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xbias.xsi.msky130_fd_pr__pfet_01v8[igidl])
let xss = abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xbias.xss.msky130_fd_pr__pfet_01v8[igidl])
let reference_current_ua = iref * 1e6
let unit_current_ua = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] * 1e6
let startup_branch_pct = 100 * (xss + xsi) / iref
let leak_pct = 100 * xsi / iref
echo "reference_current_ua = $&reference_current_ua"
echo "unit_current_ua = $&unit_current_ua"
echo "startup_branch_pct = $&startup_branch_pct"
echo "leak_pct = $&leak_pct"
.endc
.end
