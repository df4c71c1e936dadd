Whole converter power over one frame at 10 kS/s
.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/adc_fixture.spice
.include $ROOT/build/benches/guard_power.spice

* One START, three periods long, in a frame of 100 us from 2 us. The conversion is over by 14 us,
* and from then on the converter repeats every 1 us cycle of CLK, so the run stops at 22 us and the
* 84 us from 18 us on count as 21 times the four cycles from 18 to 22 us. Those four cycles must
* agree within 1%, or the run fails.
.param vin_level=0.3
.param vin0={vin_level} vin1={vin_level} vin2={vin_level} vin3={vin_level}
+ vin4={vin_level} vin5={vin_level} vin6={vin_level} vin7={vin_level}
.param vin_first=1 vin_period=1
.param trim=32 test=0
.param start_delay=2u start_width=3u start_period=100u
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

XADC VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD 0 sar_adc

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option bypass=1 klu
.control
set num_threads=1
save i(VDD) i(VREFS) v(VREFS) v(DONE) v(xadc.xafe.vbp) v(VDD)

* the supply current must come from a live bias, not from the zero state
op
let headroom = v(VDD) - v(xadc.xafe.vbp)
echo "bias_vsg = $&headroom"
if headroom lt 0.3
  echo "the bias is in its zero-current state"
  quit 1
end

tran 20n 22u

* the frame must have converted
meas tran done_low find v(DONE) at=9u
meas tran done_end find v(DONE) at=20u
meas tran supply find v(VDD) at=1u
let half = supply/2
if done_low gt half or done_end lt half
  echo "the frame did not convert"
  quit 1
end

let pvdd = -v(VDD)*i(VDD)
let pvref = -v(VREFS)*i(VREFS)
let ptotal = pvdd + pvref

* the idle cycles
meas tran e_cycle0 integ ptotal from=18u to=19u
meas tran e_cycle1 integ ptotal from=19u to=20u
meas tran e_cycle2 integ ptotal from=20u to=21u
meas tran e_cycle3 integ ptotal from=21u to=22u
let e_cycle = (e_cycle0 + e_cycle1 + e_cycle2 + e_cycle3)/4
let spread = 0
foreach cycle e_cycle0 e_cycle1 e_cycle2 e_cycle3
  let deviation = 100*abs($cycle - e_cycle)/e_cycle
  if deviation gt spread
    let spread = deviation
  end
end
echo "idle_cycle_spread_pct = $&spread"
if spread gt 1
  echo "the idle cycles differ by more than 1%"
  quit 1
end

* conversion, then 21 times the four idle cycles
meas tran e_vdd_conversion integ pvdd from=2u to=18u
meas tran e_vref_conversion integ pvref from=2u to=18u
meas tran e_vdd_idle integ pvdd from=18u to=22u
meas tran e_vref_idle integ pvref from=18u to=22u
let vdd_uw = (e_vdd_conversion + 21*e_vdd_idle)/100u*1e6
let vref_uw = (e_vref_conversion + 21*e_vref_idle)/100u*1e6
let total = vdd_uw + vref_uw
let idle_uw = (e_vdd_idle + e_vref_idle)/4u*1e6
echo "idle_uw = $&idle_uw"
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total"
.endc
.end
