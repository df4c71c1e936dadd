Whole converter, eight code-centred inputs at mid-scale trim
.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/adc_fixture.spice

.param code=4
.param vin_dc={(code + 0.5)*1.2/256}
.param trim=32 test=0
.param start_delay=1u start_width=3u start_period=1
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

XADC VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD 0 sar_adc

.control
set num_threads=1
save v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0) v(DONE) v(xadc.xafe.top) v(VREF) v(VDD)
let a_min = 1
foreach k 4 39 74 110 145 181 216 251
  alterparam code = $k
  reset
  tran 5n 12.6u
  meas tran supply find v(VDD) at=1u
  let half = supply/2

  * START is taken at 3.5 us and the result is out at 11.5 us
  meas tran done_busy find v(DONE) at=8u
  meas tran done_end find v(DONE) at=12.5u
  if done_busy > half | done_end < half
    echo "conversion of code $k did not run: DONE $&done_busy at 8 us, $&done_end at 12.5 us"
    quit 1
  end
  let code = 0
  foreach bit D7 D6 D5 D4 D3 D2 D1 D0
    meas tran level find v($bit) at=12.5u
    let code = 2*code + (level > half)
  end
  echo "code_$k = $&code"

  * a from the first DAC step, a 64 LSB move of TOP
  meas tran top_first find v(xadc.xafe.top) at=4.4u
  meas tran top_second find v(xadc.xafe.top) at=5.4u
  meas tran vref_node find v(VREF) at=4.4u
  let a = abs(top_second - top_first)/(64*vref_node/256)
  if a < a_min
    let a_min = a
  end
end
echo "a = $&a_min"
.endc
.end
