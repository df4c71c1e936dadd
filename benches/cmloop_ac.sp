Preamp common-mode loop broken at cm, while tracking and while converting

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

* TOP at VTH on about 3.9 pF of MIM as the array
VTOP TOPS 0 {vref/2}
RTOP TOPS TOP 10k
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

.param sample_level={vdd}
VSAMPLE SAMPLES 0 {sample_level}
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CWIRE_TOP TOP 0 2f ; estimated wire load
CWIRE_VTH VTH 0 5f ; estimated wire load
CWIRE_VBP VBP 0 5f ; estimated wire load
CDEC DEC 0 15f

.param loop_vac=0 loop_iac=0
.nodeset v(VBP)={vdd-1} v(xbias.vbn)=0.5 v(xbias.started)={vdd}

.control
set num_threads=1
set wr_singlescale
* state 1 tracks (SAMPLE high), state 2 converts (SAMPLE low)
foreach state 1 2
  if $state = 2
    alterparam sample_level = 0
  end
  alterparam loop_vac = 1
  alterparam loop_iac = 0
  reset
  ac dec 40 1k 1g
  wrdata state{$state}_voltage.txt v(xcomparator.xpreamp.cm) v(xcomparator.xpreamp.cm_break) v.xcomparator.xpreamp.vloop_probe#branch
  alterparam loop_vac = 0
  alterparam loop_iac = 1
  reset
  ac dec 40 1k 1g
  wrdata state{$state}_current.txt v(xcomparator.xpreamp.cm) v(xcomparator.xpreamp.cm_break) v.xcomparator.xpreamp.vloop_probe#branch
end
.endc
.end
