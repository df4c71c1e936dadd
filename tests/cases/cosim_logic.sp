RTL view of the logic alone through d_cosim, one conversion with the decisions 1111 0000
.include $ROOT/benches/sar_logic_rtl.spice

.param vdd=1.8
.param edge=5n

VDD VDD 0 {vdd}

VCLK CLKS 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLK 50
VRST RSTS 0 pwl(0 0 0.3u 0 {0.3u + edge} {vdd})
RRST RSTS RST_N 1k
VSTART STARTS 0 pwl(0 0 1u 0 {1u + edge} {vdd} 3u {vdd} {3u + edge} 0)
RSTART STARTS START 1k

* DEC high for the decisions at 4.5 to 7.5 us and low for those at 8.5 to 11.5 us
VDEC DECS 0 pwl(0 {vdd} 8u {vdd} {8u + edge} 0)
RDEC DECS DEC 1k

Xlogic CLK RST_N START 0 0 0 0 0 0 0 0 0 DEC
+ SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD 0
+ sar_logic_rtl

* a light load on every output
CSAMPLE SAMPLE 0 10f
CCMPCLK CMPCLK 0 10f
CBP8 BP_N8 0 10f
CBP7 BP_N7 0 10f
CBP6 BP_N6 0 10f
CBP5 BP_N5 0 10f
CBP4 BP_N4 0 10f
CBP3 BP_N3 0 10f
CBP2 BP_N2 0 10f
CBP1 BP_N1 0 10f
CBP0 BP_N0 0 10f
CD7 D7 0 5f
CD6 D6 0 5f
CD5 D5 0 5f
CD4 D4 0 5f
CD3 D3 0 5f
CD2 D2 0 5f
CD1 D1 0 5f
CD0 D0 0 5f
CDONE DONE 0 5f

.control
set num_threads=1
save v(DONE) v(D7) v(D6) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
tran 5n 13u

meas tran done_busy find v(DONE) at=8u
meas tran done_end find v(DONE) at=12.5u
if done_busy gt 0.9 or done_end lt 0.9
  echo "the logic did not convert: DONE $&done_busy during the conversion, $&done_end after it"
  quit 1
end

meas tran done_fall when v(DONE)=0.9 fall=1
meas tran done_rise when v(DONE)=0.9 rise=1 from=2u
let done_fall_us = done_fall*1e6
let done_rise_us = done_rise*1e6
echo "done_fall_us = $&done_fall_us"
echo "done_rise_us = $&done_rise_us"

let code = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(D$bit) at=12.5u
  let code = 2*code + (level gt 0.9)
end
echo "code = $&code"
.endc
.end
