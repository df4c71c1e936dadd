Group weights of the DAC with the top-plate parasitics, switched about VTH, and VTH at mid-scale trim
.include $ROOT/spice/sar_afe.spice

* Eleven slots of 2.5 us. Each tracks its input for 1 us at code 128 and holds it, TOP is read at
* 1.45, 1.95 and 2.45 us, and one group alone is switched from 1.5 to 2 us.
*   slot 0     VREF/2, nothing switched
*   slot 1     VREF/2 plus about the step of group 1, which is switched on and takes TOP to VTH
*   slot 2     VREF/2 less about the step of group 1, which is on while tracking and is switched
*              off, taking TOP to VTH
*   slot k + 3 VREF/2 plus half the step of group k (the MSB group's below), so that TOP swings
*              about VTH as in the search
* The preamp's input is joined to TOP during every hold. Its gate adds to every step about VTH,
* but takes no part in a conversion, because it joins at VTH and every search ends at VTH. Slots
* 0 to 2 give group 1's weight as the held input that it takes back to VTH from either side,
* where the gate's charge drops out, and its ratio to group 1's step about VTH takes the gate out
* of all the weights.
.param slot=2.5u
.param edge=5n
.param lsb={vref/256}
.func level(s) {s == 0 ? vref/2 : s == 1 ? vref/2 + 0.98*2*lsb : s == 2 ? vref/2 - 0.98*2*lsb
+ : s == 10 ? vref/2 - 64*lsb : vref/2 + pow(2, s - 4)*lsb}
.func on(s) {s*slot + 1.5u}
.func off(s) {s*slot + 2u}

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 pwl(0 {level(0)} {slot} {level(0)} {slot + edge} {level(1)}
+ {2*slot} {level(1)} {2*slot + edge} {level(2)} {3*slot} {level(2)} {3*slot + edge} {level(3)}
+ {4*slot} {level(3)} {4*slot + edge} {level(4)} {5*slot} {level(4)} {5*slot + edge} {level(5)}
+ {6*slot} {level(5)} {6*slot + edge} {level(6)} {7*slot} {level(6)} {7*slot + edge} {level(7)}
+ {8*slot} {level(7)} {8*slot + edge} {level(8)} {9*slot} {level(8)} {9*slot + edge} {level(9)}
+ {10*slot} {level(9)} {10*slot + edge} {level(10)})
RVIN VINS VIN 10k

* SAMPLE and its edges as in the hold bench, whose pedestal the model takes
VSAMPLE SAMPLES 0 pulse({vdd} 0 1u {edge} {edge} {slot - 1u - edge} {slot})
RSAMPLE SAMPLES SAMPLE 1k
RCMPCLK 0 CMPCLK 2k

* bottom plates behind the 2 kOhm of a dfrtp_1, code 128 but for the group of the slot
VBP8 BPS8 0 pwl(0 {vdd} {on(10)} {vdd} {on(10) + edge} 0 {off(10)} 0 {off(10) + edge} {vdd})
VBP7 BPS7 0 pwl(0 0 {on(9)} 0 {on(9) + edge} {vdd} {off(9)} {vdd} {off(9) + edge} 0)
VBP6 BPS6 0 pwl(0 0 {on(8)} 0 {on(8) + edge} {vdd} {off(8)} {vdd} {off(8) + edge} 0)
VBP5 BPS5 0 pwl(0 0 {on(7)} 0 {on(7) + edge} {vdd} {off(7)} {vdd} {off(7) + edge} 0)
VBP4 BPS4 0 pwl(0 0 {on(6)} 0 {on(6) + edge} {vdd} {off(6)} {vdd} {off(6) + edge} 0)
VBP3 BPS3 0 pwl(0 0 {on(5)} 0 {on(5) + edge} {vdd} {off(5)} {vdd} {off(5) + edge} 0)
VBP2 BPS2 0 pwl(0 0 {on(1)} 0 {on(1) + edge} {vdd} {off(1)} {vdd} {off(1) + edge} 0
+ {2*slot} 0 {2*slot + edge} {vdd} {on(2)} {vdd} {on(2) + edge} 0
+ {on(4)} 0 {on(4) + edge} {vdd} {off(4)} {vdd} {off(4) + edge} 0)
VBP1 BPS1 0 pwl(0 0 {on(3)} 0 {on(3) + edge} {vdd} {off(3)} {vdd} {off(3) + edge} 0)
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
save v(xafe.top) v(xafe.vth) v(VINS) v(SAMPLE) v(VDD)
tran 5n 27.5u

meas tran supply find v(VDD) at=0.2u
foreach s 0 1 2 3 4 5 6 7 8 9 10
  let t_before = $s*2.5u + 1.45u
  let t_switched = t_before + 0.5u
  let t_after = t_switched + 0.5u
  meas tran sample_held find v(SAMPLE) at=$&t_after
  if sample_held > supply/2
    echo "error: the input of slot $s was not held"
    quit 1
  end
  meas tran held_input find v(VINS) at=$&t_switched
  meas tran top_before find v(xafe.top) at=$&t_before
  meas tran top_switched find v(xafe.top) at=$&t_switched
  meas tran top_after find v(xafe.top) at=$&t_after
  echo "input_$s = $&held_input"
  echo "before_$s = $&top_before"
  echo "switched_$s = $&top_switched"
  echo "after_$s = $&top_after"
end

* VTH at mid-scale trim, in the reference slot
meas tran vth_read find v(xafe.vth) at=1.95u
echo "vth = $&vth_read"
.endc
.end
