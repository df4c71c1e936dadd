Whole converter power over one frame at 10 kS/s
.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/adc_fixture.spice
.include $ROOT/build/benches/guard_power.spice

* one START, three periods long, in a frame of 100 us from 2 us
.param vin_level=0.3
.param vin0={vin_level} vin1={vin_level} vin2={vin_level} vin3={vin_level}
+ vin4={vin_level} vin5={vin_level} vin6={vin_level} vin7={vin_level}
.param vin_first=1 vin_period=1
.param trim=32 test=0
.param start_delay=2u start_width=3u start_period=100u
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

XADC VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD 0 sar_adc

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

tran 20n 102u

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
meas tran e_vdd integ pvdd from=2u to=102u
meas tran e_vref integ pvref from=2u to=102u
let vdd_uw = e_vdd/100u*1e6
let vref_uw = e_vref/100u*1e6
let total = vdd_uw + vref_uw
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total"
.endc
.end
