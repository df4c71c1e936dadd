Tracking time constant of the sampler and DAC over the input range, through the 10 kOhm source
.include $ROOT/spice/sar_afe.spice

.param code=128
.param vlevel={(code + 0.5)*1.2/256}
.param vstep=10m
.param edge=5n

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* a 10 mV step while tracking, the plates at mid-code
VVIN VINS 0 pwl(0 {vlevel} 0.2u {vlevel} {0.2u + edge} {vlevel + vstep})
RVIN VINS VIN 10k
VSAMPLE SAMPLES 0 {vdd}
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k
VHIGH HIGH 0 {vdd}
RBP8 HIGH BP_N8 2k
XAFE VIN VREF SAMPLE CMPCLK BP_N8 0 0 0 0 0 0 0 0 HIGH 0 0 0 0 0 DEC VDD 0 sar_afe
CDEC DEC 0 15f

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option bypass=1 klu
.control
set num_threads=1
save v(xafe.top)
* the code-centred inputs of the conversion rows
foreach k 4 39 74 110 145 181 216 251
  alterparam code = $k
  reset
  tran 2n 1.2u
  let target = ($k + 0.5)*1.2/256 + 0.632*10m
  meas tran crossing when v(xafe.top)=$&target rise=1
  let tau = crossing - 0.2u
  echo "tau_$k = $&tau"
end
.endc
.end
