Sampler gate resistance, tracking time constant and hold leakage over the input range
.include $ROOT/spice/sar_afe.spice

.param vlevel_mv=600
.param vlevel={vlevel_mv/1000}
.param vstep=10m
.param edge=5n

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* gate alone, TOP forced 1 mV above VIN
VGATE GIN 0 0.6
ECOPY GCOPY 0 GIN 0 1
VDELTA GTOP GCOPY 1m
VTRACK GSAMPLE 0 {vdd}
VHOLD GHOLD 0 0
Xtrack GIN GTOP GSAMPLE VDD 0 sar_sampler

* gate in hold, TOP forced to the decision level
VLEAK LIN 0 0.6
VTOP LTOP 0 0.6
Xhold LIN LTOP GHOLD VDD 0 sar_sampler

* whole analog top tracking a small step through the 10 kOhm source
VVIN VINS 0 pwl(0 {vlevel} 0.2u {vlevel} {0.2u + edge} {vlevel + vstep})
RVIN VINS VIN 10k
VSAMPLE SAMPLE 0 {vdd}
VCMPCLK CMPCLK 0 0
XAFE VIN VREF SAMPLE CMPCLK VDD 0 0 0 0 0 0 0 0 VDD 0 0 0 0 0 DEC VDD 0 sar_afe
CDEC DEC 0 5f

.control
set num_threads=1

dc VGATE 0 1.2 0.01
let resistance = 1m/abs(i(VDELTA))/1k
let rmax = vecmax(resistance)
echo "max_resistance_kohm = $&rmax"
foreach level 0 100 200 300 400 500 600 700 800 900 1000 1100 1200
  let at = $level/1000
  meas dc r_at find resistance at=$&at
  echo "resistance_kohm_$level = $&r_at"
end

dc VLEAK 0 1.2 0.01
let leak = abs(i(VTOP))*1e12
let lmax = vecmax(leak)
echo "max_leakage_pa = $&lmax"
foreach level 0 100 200 300 400 500 600 700 800 900 1000 1100 1200
  let at = $level/1000
  meas dc l_at find leak at=$&at
  echo "leakage_pa_$level = $&l_at"
end

* input levels in mV, so that figure names carry no decimal point
* Each tran makes a new current plot, so the running maximum is kept in a variable.
set taumax = 0
foreach level 20 100 200 300 400 500 600 700 800 900 1000 1100 1170
  alterparam vlevel_mv = $level
  reset
  tran 2n 4u
  let target = $level/1000 + 0.632*10m
  meas tran crossing when v(xafe.top)=$&target rise=1
  let tau = (crossing - 0.2u)*1e6
  echo "tau_us_$level = $&tau"
  if tau > $taumax
    set taumax = "$&tau"
  end
end
echo "max_tau_us = $taumax"
.endc
.end
