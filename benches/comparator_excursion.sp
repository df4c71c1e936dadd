Comparator latch inputs with TOP at a rail through a conversion and a long test-mode hold
.include $ROOT/build/benches/guard_comparator.spice

.param vtop=0 vth=0.6 tback=9.5u edge=0.3n

VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* trim at mid-scale
VHIGH TRIMH 0 {vdd}
RTRIM5 TRIMH TRIM5 1k
RTRIM4 0 TRIM4 1k
RTRIM3 0 TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k

* TOP through 100 Ohm onto about 3.9 pF of MIM as the array. It sits at VTH through the hold
* and the first five decisions, goes to vtop just before the sixth, comes back to VTH at tback,
* and steps up 2 mV 5 us later for the gain.
VTOP TOPS 0 pwl(0 {vth} 6.96u {vth} 6.965u {vtop} {tback} {vtop} {tback + 5n} {vth}
+ {tback + 5u} {vth} {tback + 5.005u} {vth + 2m})
RTOP TOPS TOP 100
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* The logic's flip-flops behind 2 kOhm. CLK rises at every half microsecond and CMPCLK is high
* while CLK is low, from each whole microsecond. SAMPLE falls at 1.5 us and stays low.
VSAMPLE SAMPLES 0 pwl(0 {vdd} 1.5u {vdd} {1.5u + edge} 0)
RSAMPLE SAMPLES SAMPLE 2k
VCMPCLK CMPCLKS 0 pulse(0 {vdd} 2u {edge} {edge} {0.5u - edge} 1u)
RCMPCLK CMPCLKS CMPCLK 2k

Xthreshold VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sar_threshold
Xbias VBP VDD 0 sar_bias
Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CWIRE_TOP TOP 0 2f ; estimated wire load
CWIRE_VTH VTH 0 5f ; estimated wire load
CWIRE_VBP VBP 0 5f ; estimated wire load
CDEC DEC 0 15f

.nodeset v(VBP)={vdd-1}

.control
set num_threads=1
* VTH while tracking
op
let level = v(VTH)
set vth0 = "$&level"
let level = v(VDD)
set supply = "$&level"
echo "vth_v = $vth0"

* a conversion of 8 decisions, then a test-mode hold of 100 decisions, at each rail
foreach case 1 2 3 4
  if $case = 1 or $case = 3
    set vtop = 0
    set rail = low
  else
    set vtop = 1.2
    set rail = high
  end
  if $case < 3
    set label = {conversion}_{$rail}
    set tback = 14.5u
    set tnext = 14.95u
    set tmid = 16.95u
    set treturn = 19.45u
    set tgain = 22.45u
    set tstop = 22.5u
  else
    set label = {hold}_{$rail}
    set tback = 106.5u
    set tnext = 106.95u
    set tmid = 108.95u
    set treturn = 111.45u
    set tgain = 114.45u
    set tstop = 114.5u
  end
  alterparam vtop = $vtop
  alterparam vth = $vth0
  alterparam tback = $tback
  reset

  * Device currents saved before a reset come back as zeros, so the list is made after it.
  save v(VDD) v(VTH) v(TOP) v(xcomparator.outp) v(xcomparator.outn) v(DEC)
  save @m.xcomparator.xpreamp.xrspn.msky130_fd_pr__nfet_01v8[id] @m.xcomparator.xpreamp.xrsnn.msky130_fd_pr__nfet_01v8[id]
  save @m.xcomparator.xpreamp.xrspp.msky130_fd_pr__pfet_01v8[id] @m.xcomparator.xpreamp.xrsnp.msky130_fd_pr__pfet_01v8[id]
  tran 2n $tstop

  * latch-input difference 5 us into the hold, at the next decision after the return to VTH,
  * 2 us and 5 us after the return, and 2 mV later
  * The preamp takes microseconds to settle at ss_cold, after the join as after a rail, so the
  * stored offset is read 5 us after each. VTH recovers slowly too, so the input difference is taken from
  * V(TOP) - V(VTH) at each instant.
  let diff = v(xcomparator.outp) - v(xcomparator.outn)
  let input = v(TOP) - v(VTH)
  let d_hold = 1e3
  let d_return = 1e3
  let d_gain = 1e3
  let d_next = 1e3
  let in_next = 1e3
  let d_mid = 1e3
  let in_mid = 1e3
  let in_hold = 1e3
  let in_return = 1e3
  let in_gain = 1e3
  let dec_level = -1
  meas tran d_hold find diff at=6.95u
  meas tran d_return find diff at=$treturn
  meas tran d_gain find diff at=$tgain
  meas tran d_next find diff at=$tnext
  meas tran in_next find input at=$tnext
  meas tran d_mid find diff at=$tmid
  meas tran in_mid find input at=$tmid
  meas tran in_hold find input at=6.95u
  meas tran in_return find input at=$treturn
  meas tran in_gain find input at=$tgain
  meas tran dec_level find v(DEC) at=7.45u

  * excursion and reset switch currents from the hold to the next decision after the return
  let i_pn = abs(@m.xcomparator.xpreamp.xrspn.msky130_fd_pr__nfet_01v8[id])
  let i_nn = abs(@m.xcomparator.xpreamp.xrsnn.msky130_fd_pr__nfet_01v8[id])
  let i_pp = abs(@m.xcomparator.xpreamp.xrspp.msky130_fd_pr__pfet_01v8[id])
  let i_np = abs(@m.xcomparator.xpreamp.xrsnp.msky130_fd_pr__pfet_01v8[id])
  let outp_min = -1e3
  let outp_max = -1e3
  let outn_min = -1e3
  let outn_max = -1e3
  let ipn = -1
  let inn = -1
  let ipp = -1
  let inp = -1
  meas tran outp_min min v(xcomparator.outp) from=1.6u to=$tnext
  meas tran outp_max max v(xcomparator.outp) from=1.6u to=$tnext
  meas tran outn_min min v(xcomparator.outn) from=1.6u to=$tnext
  meas tran outn_max max v(xcomparator.outn) from=1.6u to=$tnext
  meas tran ipn max i_pn from=1.6u to=$tnext
  meas tran inn max i_nn from=1.6u to=$tnext
  meas tran ipp max i_pp from=1.6u to=$tnext
  meas tran inp max i_np from=1.6u to=$tnext

  let failed = (d_hold eq 1e3) + (d_return eq 1e3) + (d_gain eq 1e3) + (dec_level lt 0)
  let failed = failed + (in_hold eq 1e3) + (in_return eq 1e3) + (in_gain eq 1e3) + (d_next eq 1e3) + (in_next eq 1e3) + (d_mid eq 1e3) + (in_mid eq 1e3)
  let failed = failed + (outp_min eq -1e3) + (outp_max eq -1e3) + (outn_min eq -1e3) + (outn_max eq -1e3)
  let failed = failed + (ipn le 0) + (inn le 0) + (ipp le 0) + (inp le 0)
  if failed > 0
    echo "error: a measure failed in $label"
    quit 1
  end
  if ($vtop = 0 and dec_level > $supply/2) or ($vtop > 0 and dec_level < $supply/2)
    echo "error: the first decision in $label is wrong"
    quit 1
  end

  let gain = (d_gain - d_return)/(in_gain - in_return)
  let shift_uv = ((d_return - d_hold)/gain - (in_return - in_hold))*1e6
  let next_uv = ((d_next - d_hold)/gain - (in_next - in_hold))*1e6
  let vth_next_uv = (in_hold - in_next)*1e6
  let mid_uv = ((d_mid - d_hold)/gain - (in_mid - in_hold))*1e6
  let low_v = min(outp_min, outn_min)
  let high_v = max(outp_max, outn_max)
  let headroom_v = $supply - high_v
  let switch_pa = max(max(ipn, inn), max(ipp, inp))*1e12
  echo {$label}_gain = $&gain
  echo {$label}_shift_uv = $&shift_uv
  echo {$label}_next_uv = $&next_uv
  echo {$label}_vth_next_uv = $&vth_next_uv
  echo {$label}_after_2us_uv = $&mid_uv
  echo {$label}_outp_min_v = $&outp_min
  echo {$label}_outp_max_v = $&outp_max
  echo {$label}_outn_min_v = $&outn_min
  echo {$label}_outn_max_v = $&outn_max
  echo {$label}_low_v = $&low_v
  echo {$label}_headroom_v = $&headroom_v
  echo {$label}_switch_pa = $&switch_pa
end
.endc
.end
