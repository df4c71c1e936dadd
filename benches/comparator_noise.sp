Comparator noise estimate from .noise, preamp with its offset storage, bias and threshold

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

* TOP at 0.6 V on about 3.9 pF of MIM as the array. Its source resistor is kept silent, because
* the noise sampled on the array belongs to the sampler, not to the comparator.
VTOP TOPS 0 dc 0.6 ac 1
RTOP TOPS TOP 100 noisy=0
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* SAMPLE high (tracking) at first, low for the join; CMPCLK low, latch in precharge
VSAMPLE SAMPLES 0 {vdd}
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CWIRE_TOP TOP 0 2f ; estimated wire load
CWIRE_VTH VTH 0 5f ; estimated wire load
CWIRE_VBP VBP 0 5f ; estimated wire load
CDEC DEC 0 15f

* temperature in C for kT
BTEMP CELSIUS 0 v=temper

.nodeset v(VBP)={vdd-1}

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
set sqrnoise

* C_dac 3.9 pF, storage capacitor 300 fF, LSB 4.6875 mV
let cdac = 3.9e-12
let cstore = 300e-15
let lsb = 4.6875e-3

* tracking: noise frozen on the latch inputs when the reset opens, and on INP when it leaves VTH
op
let level = v(VTH)
set vth0 = "$&level"
let level = 1.380649e-23*(v(CELSIUS) + 273.15)
set kt = "$&level"
alter VTOP dc = $vth0
noise v(xcomparator.outp,xcomparator.outn) VTOP dec 20 1k 100G
set stored_v2 = "$&onoise_total"
noise v(xcomparator.xpreamp.inp,VTH) VTOP dec 20 1k 100G
set inp_v2 = "$&onoise_total"

* join closed: gain to the latch inputs, their noise, and VTH's own share
alter VSAMPLE dc = 0
op
ac dec 20 1k 10meg
let response = mag(v(xcomparator.outp) - v(xcomparator.outn))
let gain = -1
meas ac gain find response at=10k
if gain < 1
  echo "error: no gain to the latch inputs"
  quit 1
end
set gain = "$&gain"
noise v(xcomparator.outp,xcomparator.outn) VTOP dec 20 1k 100G
set preamp_v2 = "$&onoise_total"
noise v(VTH) VTOP dec 20 1k 100G
set vth_v2 = "$&onoise_total"

* referred to the input in uV rms
* The INP sample shares its charge with the array when INP joins TOP. Its total is kT/C_INP,
* so its share on TOP is kT / (rms C_dac).
let preamp_uv = sqrt($preamp_v2)/$gain*1e6
let stored_uv = sqrt($stored_v2)/$gain*1e6
let ktc_uv = sqrt(2*$kt/cstore)/$gain*1e6
let inp_rms = sqrt($inp_v2)
let inp_uv = $kt/(inp_rms*cdac)*1e6
let vth_uv = sqrt($vth_v2)*1e6
let total_uv = sqrt(preamp_uv^2 + stored_uv^2 + inp_uv^2)
let total_lsb = total_uv*1e-6/lsb
echo "gain = $gain"
echo "preamp_uv = $&preamp_uv"
echo "vth_uv = $&vth_uv"
echo "stored_uv = $&stored_uv"
echo "ktc_uv = $&ktc_uv"
echo "inp_uv = $&inp_uv"
echo "total_uv = $&total_uv"
echo "total_lsb = $&total_lsb"
.endc
.end
