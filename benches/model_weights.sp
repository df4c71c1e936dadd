Group weights of the DAC with the top-plate parasitics, each switched about VTH, and VTH at mid-scale trim
.include $ROOT/spice/sar_afe.spice

* Eight slots of 2.5 us, one per group. Each slot tracks its input for 1 us at code 128 and holds
* it, the group alone is switched at 1.5 us and back at 2 us, and its step is read against the
* mean of the levels before and after, so that the droop cancels. The input is half the group's
* step above VREF/2 (the MSB group's below), so TOP swings about VTH as in the search.
.param slot=2.5u
.param edge=5n
.func level(k) {k == 7 ? vref/2 - 64*vref/256 : vref/2 + pow(2, k - 1)*vref/256}
.func start(k) {k*slot}

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VVIN VINS 0 pwl(0 {level(0)} {start(1)} {level(0)} {start(1) + edge} {level(1)}
+ {start(2)} {level(1)} {start(2) + edge} {level(2)} {start(3)} {level(2)} {start(3) + edge} {level(3)}
+ {start(4)} {level(3)} {start(4) + edge} {level(4)} {start(5)} {level(4)} {start(5) + edge} {level(5)}
+ {start(6)} {level(5)} {start(6) + edge} {level(6)} {start(7)} {level(6)} {start(7) + edge} {level(7)})
RVIN VINS VIN 10k

VSAMPLE SAMPLES 0 pulse({vdd} 0 1u {edge} {edge} {slot - 1u - edge} {slot})
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

* bottom plates behind the 2 kOhm of a dfrtp_1, code 128 but for the group of the slot
VBP8 BPS8 0 pwl(0 {vdd} {start(7) + 1.5u} {vdd} {start(7) + 1.5u + edge} 0 {start(7) + 2u} 0 {start(7) + 2u + edge} {vdd})
VBP7 BPS7 0 pulse(0 {vdd} {start(6) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP6 BPS6 0 pulse(0 {vdd} {start(5) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP5 BPS5 0 pulse(0 {vdd} {start(4) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP4 BPS4 0 pulse(0 {vdd} {start(3) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP3 BPS3 0 pulse(0 {vdd} {start(2) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP2 BPS2 0 pulse(0 {vdd} {start(1) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
VBP1 BPS1 0 pulse(0 {vdd} {start(0) + 1.5u} {edge} {edge} {0.5u - edge} 100u)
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

* The analog top with the preamp's input kept on VTH. In a conversion the input joins TOP at VTH
* and the search ends at VTH, so its gate charge is the same at both ends and takes no part in
* the code. Joined here, it would add about 10 fF to every weight. sar_afe_tracking is sar_afe
* with its comparator's SAMPLE on the extra pin TRACK, typed out from sar_afe by the model bench
* in place of the include above, so that the weights follow the analog top's own wiring.
VTRACK TRACKS 0 {vdd}
RTRACK TRACKS TRACK 1k
XAFE VIN VREF SAMPLE CMPCLK BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD 0 TRACK sar_afe_tracking
CDEC DEC 0 15f

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option reltol=1e-4 bypass=1 klu
.control
set num_threads=1
save v(xafe.top) v(xafe.vth) v(SAMPLE) v(VDD)
tran 5n 20u

meas tran supply find v(VDD) at=0.2u
foreach k 0 1 2 3 4 5 6 7
  let t_before = $k*2.5u + 1.45u
  let t_switched = t_before + 0.5u
  let t_after = t_switched + 0.5u
  meas tran sample_held find v(SAMPLE) at=$&t_before
  if sample_held > supply/2
    echo "error: the input of group $k was not held"
    quit 1
  end
  meas tran top_before find v(xafe.top) at=$&t_before
  meas tran top_switched find v(xafe.top) at=$&t_switched
  meas tran top_after find v(xafe.top) at=$&t_after
  let weight = (top_before + top_after)/2 - top_switched
  if $k = 7
    let weight = -weight
  end
  echo "weight_$k = $&weight"
end

* VTH at mid-scale trim, in the first hold
meas tran vth_held find v(xafe.vth) at=1.45u
echo "vth = $&vth_held"
.endc
.end
