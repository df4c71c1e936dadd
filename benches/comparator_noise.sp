comparator preamp noise, estimate from .noise with the latch as load

* supplies
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* bias stimulus, one diode-connected unit device
IBIAS vbp 0 0.25u
XBIAS vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs through the source impedance
VINP inps 0 dc 0.6 ac 1
RINP inps inp 10k
VINN inns 0 0.6
RINN inns inn 10k

* latch held in reset, as before every decision
VCLK clks 0 0
RCLK clks cmpclk 1k

XPRE inp inn outp outn vbp vddp 0 sar_preamp
XLAT outp outn cmpclk dec vddl 0 sar_latch
CWIRE_OUTP outp 0 2f ; estimated wire load, preamp to latch
CWIRE_OUTN outn 0 2f ; estimated wire load, preamp to latch
CDEC dec 0 5f

.nodeset v(xlat.hold)=0 v(xlat.holdb)={vdd}

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is selected here
option sparse
* spectra in V^2/Hz and totals in V^2
set sqrnoise

* low-frequency gain and bandwidth of OUTP - OUTN
ac dec 20 100 10G
let gain_ac = mag(v(outp) - v(outn))
meas ac gain_dc find gain_ac at=1k
let g3 = gain_dc/sqrt(2)
meas ac f3db when gain_ac=$&g3 fall=1
let bw_mhz = f3db/1e6
set gain_dc = "$&gain_dc"
echo "noise_gain = $&gain_dc"
echo "bandwidth_mhz = $&bw_mhz"

* output noise, 100 Hz to 10 GHz
noise v(outp,outn) vinp dec 20 100 10G
setplot noise2
let vin_rms = sqrt(onoise_total)/$gain_dc
let vin_uv = vin_rms*1e6
let vin_lsb = vin_rms/4.6875m
set noise_uv = "$&vin_uv"
set noise_lsb = "$&vin_lsb"

* the same above 10 kHz, where noise changes within one conversion
noise v(outp,outn) vinp dec 20 10k 10G
setplot noise4
let vin_rms = sqrt(onoise_total)/$gain_dc
let vin_uv = vin_rms*1e6

echo "noise_uv_rms_est = $noise_uv"
echo "noise_lsb_rms_est = $noise_lsb"
echo "noise_uv_rms_10k_est = $&vin_uv"
.endc
.end
