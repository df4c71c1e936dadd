Group weights of the DAC with the top-plate parasitics, forced one group at a time in a hold of VREF/2
.include $ROOT/spice/sar_afe.spice

* The hold is taken at code 128 at 0.5 us. From 1 us the code changes every microsecond, 0 in
* the even slots and 2^k in slot 2k + 1, so that each group's step is read against code 0 on
* both sides and the droop between readings cancels.
.param vin_dc={vref/2}
.param edge=5n
.param slot=1u
.func on(k) {1u + (2*k + 1)*slot}

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 {vin_dc}
RVIN VINS VIN 10k

VSAMPLE SAMPLES 0 pwl(0 {vdd} 0.5u {vdd} {0.5u + edge} 0)
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

* bottom plates behind the 2 kOhm of a dfrtp_1, code 128 until 1 us, then one group at a time
VBP8 BPS8 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0 {on(7)} 0 {on(7) + edge} {vdd} {on(7) + slot} {vdd} {on(7) + slot + edge} 0)
VBP7 BPS7 0 pulse(0 {vdd} {on(6)} {edge} {edge} {slot - edge} 100u)
VBP6 BPS6 0 pulse(0 {vdd} {on(5)} {edge} {edge} {slot - edge} 100u)
VBP5 BPS5 0 pulse(0 {vdd} {on(4)} {edge} {edge} {slot - edge} 100u)
VBP4 BPS4 0 pulse(0 {vdd} {on(3)} {edge} {edge} {slot - edge} 100u)
VBP3 BPS3 0 pulse(0 {vdd} {on(2)} {edge} {edge} {slot - edge} 100u)
VBP2 BPS2 0 pulse(0 {vdd} {on(1)} {edge} {edge} {slot - edge} 100u)
VBP1 BPS1 0 pulse(0 {vdd} {on(0)} {edge} {edge} {slot - edge} 100u)
RBP8 BPS8 BP_N8 2k
RBP7 BPS7 BP_N7 2k
RBP6 BPS6 BP_N6 2k
RBP5 BPS5 BP_N5 2k
RBP4 BPS4 BP_N4 2k
RBP3 BPS3 BP_N3 2k
RBP2 BPS2 BP_N2 2k
RBP1 BPS1 BP_N1 2k
RBP0 0 BP_N0 2k

* trim at mid-scale
VHIGH TRIMH 0 {vdd}
RTRIM5 TRIMH TRIM5 1k
RTRIM4 0 TRIM4 1k
RTRIM3 0 TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

XAFE VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD 0 sar_afe
CDEC DEC 0 15f

.option reltol=1e-4
.control
set num_threads=1
save v(xafe.top) v(xafe.vth) v(SAMPLE) v(VDD)
tran 5n 18.2u

meas tran supply find v(VDD) at=0.2u
meas tran sample_held find v(SAMPLE) at=0.9u
if sample_held > supply/2
  echo "error: the input was not held"
  quit 1
end

* each group's step against the mean of code 0 before and after it
foreach k 0 1 2 3 4 5 6 7
  let t_before = 1.9u + 2*$k*1u
  let t_on = t_before + 1u
  let t_after = t_on + 1u
  meas tran top_before find v(xafe.top) at=$&t_before
  meas tran top_on find v(xafe.top) at=$&t_on
  meas tran top_after find v(xafe.top) at=$&t_after
  let weight = (top_before + top_after)/2 - top_on
  echo "weight_$k = $&weight"
end

* VTH at mid-scale trim, in the hold at code 128
meas tran vth_held find v(xafe.vth) at=0.9u
echo "vth = $&vth_held"
.endc
.end
