Whole converter, eight code-centred inputs at mid-scale trim
.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/adc_fixture.spice
.include $ROOT/build/benches/guard_convert.spice

* One conversion every 12 us. START rises 1 us into each frame, the input is held at 3.5 us,
* the result is out at 11.5 us and read at 12.5 us, and the next input is applied at 12 us, 3.5 us
* before its hold.
.func centre(code) {(code + 0.5)*1.2/256}
.param vin0={centre(4)} vin1={centre(39)} vin2={centre(74)} vin3={centre(110)}
+ vin4={centre(145)} vin5={centre(181)} vin6={centre(216)} vin7={centre(251)}
.param vin_first=12u vin_period=12u
.param trim=32 test=0
.param start_delay=1u start_width=3u start_period=12u
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

XADC VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD 0 sar_adc

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option reltol=1e-4 bypass=1 klu
.control
set num_threads=1
save v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0) v(DONE) v(xadc.xafe.top) v(xadc.xafe.vth) v(xadc.cmpclk) v(VREF) v(VDD)
tran 20n 97u
meas tran supply find v(VDD) at=1u
let half = supply/2
let a_min = 1
let frame = 0
foreach k 4 39 74 110 145 181 216 251
  let t_busy = frame*12u + 7u
  let t_result = frame*12u + 12.5u
  meas tran done_busy find v(DONE) at=$&t_busy
  meas tran done_end find v(DONE) at=$&t_result
  if done_busy gt half or done_end lt half
    echo "conversion of code $k did not run: DONE $&done_busy during it, $&done_end after it"
    quit 1
  end
  let code = 0
  foreach bit D7 D6 D5 D4 D3 D2 D1 D0
    meas tran level find v($bit) at=$&t_result
    let code = 2*code + (level gt half)
  end
  echo "code_$k = $&code"

  * residue at the last decision, where CMPCLK rises for the eighth time in the frame
  let t_frame = frame*12u
  meas tran t_last when v(xadc.cmpclk)=$&half rise=8 td=$&t_frame
  if t_last lt t_frame + 10.5u or t_last gt t_frame + 11.5u
    echo "the last decision for code $k came at $&t_last s, not 11 us into its frame"
    quit 1
  end
  meas tran top_last find v(xadc.xafe.top) at=$&t_last
  meas tran vth_last find v(xadc.xafe.vth) at=$&t_last
  let residue = (top_last - vth_last)/(1.2/256)
  echo "residue_$k = $&residue"

  * a from the first DAC step, a 64 LSB move of TOP
  let t_first = frame*12u + 4.4u
  let t_second = frame*12u + 5.4u
  meas tran top_first find v(xadc.xafe.top) at=$&t_first
  meas tran top_second find v(xadc.xafe.top) at=$&t_second
  meas tran vref_node find v(VREF) at=$&t_first
  let a = abs(top_second - top_first)/(64*vref_node/256)
  if a lt a_min
    let a_min = a
  end
  let frame = frame + 1
end
echo "a = $&a_min"
.endc
.end
