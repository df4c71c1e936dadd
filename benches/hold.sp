Held-value error of the sampler and DAC

* one code-centred input per run, code set by alterparam
.param code=4
.param vin_dc={(code + 0.5)*1.2/256}
.param hold=2u
.param release={hold + 7.5u}
.param edge=5n

* bits of the final code
.param b7={floor(code/128) - 2*floor(code/256)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param b5={floor(code/32) - 2*floor(code/64)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}

* supplies and inputs through their source impedances
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 {vin_dc}
RVIN VINS VIN 10k

* SAMPLE falls at the hold edge and rises one cycle after the last decision
VSAMPLE SAMPLES 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} 0 {hold + 8u} 0 {hold + 8u + edge} {vdd})
RSAMPLE SAMPLES SAMPLE 1k

* CMPCLK high while CLK is low, first rise half a cycle after the hold
VCMPCLK CMPCLKS 0 pulse(0 {vdd} {hold + 0.5u} {edge} {edge} {0.5u - edge} 1u 8)
RCMPCLK CMPCLKS CMPCLK 1k

* bottom plates stepped as in a conversion of the same code, back to mid-code at the last decision
VBP8 BPS8 0 pwl(0 {vdd} {hold + 1u} {vdd} {hold + 1u + edge} {vdd*b7} {release} {vdd*b7} {release + edge} {vdd})
VBP7 BPS7 0 pwl(0 0 {hold + 1u} 0 {hold + 1u + edge} {vdd} {hold + 2u} {vdd} {hold + 2u + edge} {vdd*b6} {release} {vdd*b6} {release + edge} 0)
VBP6 BPS6 0 pwl(0 0 {hold + 2u} 0 {hold + 2u + edge} {vdd} {hold + 3u} {vdd} {hold + 3u + edge} {vdd*b5} {release} {vdd*b5} {release + edge} 0)
VBP5 BPS5 0 pwl(0 0 {hold + 3u} 0 {hold + 3u + edge} {vdd} {hold + 4u} {vdd} {hold + 4u + edge} {vdd*b4} {release} {vdd*b4} {release + edge} 0)
VBP4 BPS4 0 pwl(0 0 {hold + 4u} 0 {hold + 4u + edge} {vdd} {hold + 5u} {vdd} {hold + 5u + edge} {vdd*b3} {release} {vdd*b3} {release + edge} 0)
VBP3 BPS3 0 pwl(0 0 {hold + 5u} 0 {hold + 5u + edge} {vdd} {hold + 6u} {vdd} {hold + 6u + edge} {vdd*b2} {release} {vdd*b2} {release + edge} 0)
VBP2 BPS2 0 pwl(0 0 {hold + 6u} 0 {hold + 6u + edge} {vdd} {hold + 7u} {vdd} {hold + 7u + edge} {vdd*b1} {release} {vdd*b1} {release + edge} 0)
VBP1 BPS1 0 pwl(0 0 {hold + 7u} 0 {hold + 7u + edge} {vdd} {release} {vdd} {release + edge} 0)
RBP8 BPS8 BP_N8 1k
RBP7 BPS7 BP_N7 1k
RBP6 BPS6 BP_N6 1k
RBP5 BPS5 BP_N5 1k
RBP4 BPS4 BP_N4 1k
RBP3 BPS3 BP_N3 1k
RBP2 BPS2 BP_N2 1k
RBP1 BPS1 BP_N1 1k
RBP0 0 BP_N0 1k

* trim at mid-scale
VHIGH TRIMH 0 {vdd}
RTRIM5 TRIMH TRIM5 1k
RTRIM4 0 TRIM4 1k
RTRIM3 0 TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* The analog top's blocks, with the preamp's input switches held in their tracking state (INP on
* VTH, the join open). The charge that INP brings to TOP when it joins returns by the end of every
* search, but with the plates back at mid-code it would read as an error of the held value.
VTRACK TRACKS 0 {vdd}
RTRACK TRACKS TRACK 1k
Xcore VIN TOP SAMPLE BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 VREF VDD 0 sar_core
Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH TRACK CMPCLK VBP DEC VDD 0 sar_comparator
CDEC DEC 0 5f

* wire loads of the analog top
CWIRE_TOP TOP 0 2f ; estimated wire load, core to preamp
CWIRE_VTH VTH 0 5f ; estimated wire load, threshold to preamp
CWIRE_VBP VBP 0 5f ; estimated wire load, bias to preamp tail

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option reltol=1e-4 bypass=1 klu
.control
set num_threads=1
save v(VINS) v(top) v(VREF)
* Each tran makes a new current plot, so the running worst cases are kept in variables.
set worst = 0
set worst_pedestal = 0
set a_min = 1
foreach k 4 39 74 110 145 181 216 251
  alterparam code = $k
  reset
  tran 5n 10.2u

  * pedestal before the first step, error after the return to mid-code
  meas tran top_held find v(top) at=2.9u
  meas tran top_first find v(top) at=3.9u
  meas tran top_back find v(top) at=9.8u
  meas tran vin_held find v(VINS) at=9.8u
  meas tran vref_held find v(VREF) at=3.9u
  let pedestal = (top_held - vin_held)*1000
  let error = (top_back - vin_held)*1000
  let a = abs(top_first - top_held)/(64*vref_held/256)
  echo "error_mv_$k = $&error"
  echo "pedestal_mv_$k = $&pedestal"
  echo "a_$k = $&a"
  let size = abs(error)
  if size > $worst
    set worst = "$&size"
  end
  let size = abs(pedestal)
  if size > $worst_pedestal
    set worst_pedestal = "$&size"
  end
  if a < $a_min
    set a_min = "$&a"
  end
end
echo "max_error_mv = $worst"
echo "max_pedestal_mv = $worst_pedestal"
echo "a = $a_min"
.endc
.end
