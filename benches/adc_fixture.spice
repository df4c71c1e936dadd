* bench sources around the converter, set by the deck's .param lines (vin0 to vin7, trim, test, START, c0 to c7)

.param edge=5n
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}
.param t1=4u t2=5u t3=6u t4=7u t5=8u t6=9u t7=10u

* supplies and reference
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* input through the 10 kOhm source, stepping through vin0 to vin7 every vin_period from vin_first
VVIN VINS 0 pwl(0 {vin0} {vin_first} {vin0} {vin_first + edge} {vin1}
+ {vin_first + vin_period} {vin1} {vin_first + vin_period + edge} {vin2}
+ {vin_first + 2*vin_period} {vin2} {vin_first + 2*vin_period + edge} {vin3}
+ {vin_first + 3*vin_period} {vin3} {vin_first + 3*vin_period + edge} {vin4}
+ {vin_first + 4*vin_period} {vin4} {vin_first + 4*vin_period + edge} {vin5}
+ {vin_first + 5*vin_period} {vin5} {vin_first + 5*vin_period + edge} {vin6}
+ {vin_first + 6*vin_period} {vin6} {vin_first + 6*vin_period + edge} {vin7})
RVIN VINS VIN 10k

* 1 MHz clock through 50 Ohm with 2 ns edges, first rising edge at 0.5 us
VCLK CLKS 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLK 50

* logic inputs through 1 kOhm with 5 ns edges, reset released before the first clock edge
VRST RSTS 0 pwl(0 0 0.3u 0 {0.3u + edge} {vdd})
RRST RSTS RST_N 1k
VSTART STARTS 0 pulse(0 {vdd} {start_delay} {edge} {edge} {start_width} {start_period})
RSTART STARTS START 1k
VTEST TESTS 0 {vdd*test}
RTEST TESTS TEST 1k

* TCODE steps through c0 to c7, set up half a cycle before the edges from 3.5 us on
VTC7 TCS7 0 pwl(0 {vdd*bit(c0,7)} {t1} {vdd*bit(c0,7)} {t1 + edge} {vdd*bit(c1,7)} {t2} {vdd*bit(c1,7)} {t2 + edge} {vdd*bit(c2,7)} {t3} {vdd*bit(c2,7)} {t3 + edge} {vdd*bit(c3,7)} {t4} {vdd*bit(c3,7)} {t4 + edge} {vdd*bit(c4,7)} {t5} {vdd*bit(c4,7)} {t5 + edge} {vdd*bit(c5,7)} {t6} {vdd*bit(c5,7)} {t6 + edge} {vdd*bit(c6,7)} {t7} {vdd*bit(c6,7)} {t7 + edge} {vdd*bit(c7,7)})
VTC6 TCS6 0 pwl(0 {vdd*bit(c0,6)} {t1} {vdd*bit(c0,6)} {t1 + edge} {vdd*bit(c1,6)} {t2} {vdd*bit(c1,6)} {t2 + edge} {vdd*bit(c2,6)} {t3} {vdd*bit(c2,6)} {t3 + edge} {vdd*bit(c3,6)} {t4} {vdd*bit(c3,6)} {t4 + edge} {vdd*bit(c4,6)} {t5} {vdd*bit(c4,6)} {t5 + edge} {vdd*bit(c5,6)} {t6} {vdd*bit(c5,6)} {t6 + edge} {vdd*bit(c6,6)} {t7} {vdd*bit(c6,6)} {t7 + edge} {vdd*bit(c7,6)})
VTC5 TCS5 0 pwl(0 {vdd*bit(c0,5)} {t1} {vdd*bit(c0,5)} {t1 + edge} {vdd*bit(c1,5)} {t2} {vdd*bit(c1,5)} {t2 + edge} {vdd*bit(c2,5)} {t3} {vdd*bit(c2,5)} {t3 + edge} {vdd*bit(c3,5)} {t4} {vdd*bit(c3,5)} {t4 + edge} {vdd*bit(c4,5)} {t5} {vdd*bit(c4,5)} {t5 + edge} {vdd*bit(c5,5)} {t6} {vdd*bit(c5,5)} {t6 + edge} {vdd*bit(c6,5)} {t7} {vdd*bit(c6,5)} {t7 + edge} {vdd*bit(c7,5)})
VTC4 TCS4 0 pwl(0 {vdd*bit(c0,4)} {t1} {vdd*bit(c0,4)} {t1 + edge} {vdd*bit(c1,4)} {t2} {vdd*bit(c1,4)} {t2 + edge} {vdd*bit(c2,4)} {t3} {vdd*bit(c2,4)} {t3 + edge} {vdd*bit(c3,4)} {t4} {vdd*bit(c3,4)} {t4 + edge} {vdd*bit(c4,4)} {t5} {vdd*bit(c4,4)} {t5 + edge} {vdd*bit(c5,4)} {t6} {vdd*bit(c5,4)} {t6 + edge} {vdd*bit(c6,4)} {t7} {vdd*bit(c6,4)} {t7 + edge} {vdd*bit(c7,4)})
VTC3 TCS3 0 pwl(0 {vdd*bit(c0,3)} {t1} {vdd*bit(c0,3)} {t1 + edge} {vdd*bit(c1,3)} {t2} {vdd*bit(c1,3)} {t2 + edge} {vdd*bit(c2,3)} {t3} {vdd*bit(c2,3)} {t3 + edge} {vdd*bit(c3,3)} {t4} {vdd*bit(c3,3)} {t4 + edge} {vdd*bit(c4,3)} {t5} {vdd*bit(c4,3)} {t5 + edge} {vdd*bit(c5,3)} {t6} {vdd*bit(c5,3)} {t6 + edge} {vdd*bit(c6,3)} {t7} {vdd*bit(c6,3)} {t7 + edge} {vdd*bit(c7,3)})
VTC2 TCS2 0 pwl(0 {vdd*bit(c0,2)} {t1} {vdd*bit(c0,2)} {t1 + edge} {vdd*bit(c1,2)} {t2} {vdd*bit(c1,2)} {t2 + edge} {vdd*bit(c2,2)} {t3} {vdd*bit(c2,2)} {t3 + edge} {vdd*bit(c3,2)} {t4} {vdd*bit(c3,2)} {t4 + edge} {vdd*bit(c4,2)} {t5} {vdd*bit(c4,2)} {t5 + edge} {vdd*bit(c5,2)} {t6} {vdd*bit(c5,2)} {t6 + edge} {vdd*bit(c6,2)} {t7} {vdd*bit(c6,2)} {t7 + edge} {vdd*bit(c7,2)})
VTC1 TCS1 0 pwl(0 {vdd*bit(c0,1)} {t1} {vdd*bit(c0,1)} {t1 + edge} {vdd*bit(c1,1)} {t2} {vdd*bit(c1,1)} {t2 + edge} {vdd*bit(c2,1)} {t3} {vdd*bit(c2,1)} {t3 + edge} {vdd*bit(c3,1)} {t4} {vdd*bit(c3,1)} {t4 + edge} {vdd*bit(c4,1)} {t5} {vdd*bit(c4,1)} {t5 + edge} {vdd*bit(c5,1)} {t6} {vdd*bit(c5,1)} {t6 + edge} {vdd*bit(c6,1)} {t7} {vdd*bit(c6,1)} {t7 + edge} {vdd*bit(c7,1)})
VTC0 TCS0 0 pwl(0 {vdd*bit(c0,0)} {t1} {vdd*bit(c0,0)} {t1 + edge} {vdd*bit(c1,0)} {t2} {vdd*bit(c1,0)} {t2 + edge} {vdd*bit(c2,0)} {t3} {vdd*bit(c2,0)} {t3 + edge} {vdd*bit(c3,0)} {t4} {vdd*bit(c3,0)} {t4 + edge} {vdd*bit(c4,0)} {t5} {vdd*bit(c4,0)} {t5 + edge} {vdd*bit(c5,0)} {t6} {vdd*bit(c5,0)} {t6 + edge} {vdd*bit(c6,0)} {t7} {vdd*bit(c6,0)} {t7 + edge} {vdd*bit(c7,0)})
RTC7 TCS7 TCODE7 1k
RTC6 TCS6 TCODE6 1k
RTC5 TCS5 TCODE5 1k
RTC4 TCS4 TCODE4 1k
RTC3 TCS3 TCODE3 1k
RTC2 TCS2 TCODE2 1k
RTC1 TCS1 TCODE1 1k
RTC0 TCS0 TCODE0 1k

* trim code
VTR5 TRS5 0 {vdd*bit(trim,5)}
VTR4 TRS4 0 {vdd*bit(trim,4)}
VTR3 TRS3 0 {vdd*bit(trim,3)}
VTR2 TRS2 0 {vdd*bit(trim,2)}
VTR1 TRS1 0 {vdd*bit(trim,1)}
VTR0 TRS0 0 {vdd*bit(trim,0)}
RTR5 TRS5 TRIM5 1k
RTR4 TRS4 TRIM4 1k
RTR3 TRS3 TRIM3 1k
RTR2 TRS2 TRIM2 1k
RTR1 TRS1 TRIM1 1k
RTR0 TRS0 TRIM0 1k

* output pins, each with 5 fF of board-side load
CD7 D7 0 5f
CD6 D6 0 5f
CD5 D5 0 5f
CD4 D4 0 5f
CD3 D3 0 5f
CD2 D2 0 5f
CD1 D1 0 5f
CD0 D0 0 5f
CDONE DONE 0 5f
CDEC DEC 0 5f
