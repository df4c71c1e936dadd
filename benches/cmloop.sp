Preamp output common mode after a 10% step of the tail current

.param edge=5n iunit=0.25u tstep=3u tback=6u

VDD VDD 0 {vdd}

* TOP on about 3.9 pF of MIM as the array, VTH behind the ladder's impedance and decoupling
VMID MIDS 0 {vref/2}
RTOP MIDS TOP 10k
XCTOP TOP 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
RVTH MIDS VTH 500k
XCVTH VTH 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* The tail's gate bus from a diode-connected copy of its unit device, fed 10% more current from
* tstep to tback, so the five tail copies step by 10% at every corner. The diode carries no
* decoupling, so VBP follows within about 20 ns, faster than the loop.
IBIAS VBP 0 pwl(0 {iunit} {tstep} {iunit} {tstep + edge} {1.1*iunit} {tback} {1.1*iunit} {tback + edge} {iunit})
XDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWIRE_VBP VBP 0 5f

* converting: SAMPLE low from 1 us, so the pair sees TOP and the storage nodes float; CMPCLK low
VSAMPLE SAMPLES 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0)
RSAMPLE SAMPLES SAMPLE 2k
RCMPCLK 0 CMPCLK 2k

Xcomparator TOP VTH SAMPLE CMPCLK VBP DEC VDD 0 sar_comparator
CDEC DEC 0 15f

.control
set num_threads=1
save v(xcomparator.xpreamp.dp) v(xcomparator.xpreamp.dn)
tran 1n 9u 0 2n

let cm = (v(xcomparator.xpreamp.dp) + v(xcomparator.xpreamp.dn))/2
meas tran before find cm at=2.95u
meas tran upper find cm at=5.95u
meas tran lower find cm at=8.95u
meas tran peak max cm from=3u to=5.95u
meas tran peak_at max_at cm from=3u to=5.95u
meas tran trough min cm from=6u to=8.95u
meas tran trough_at min_at cm from=6u to=8.95u
meas tran past_up min cm from=$&peak_at to=5.95u
meas tran past_down max cm from=$&trough_at to=8.95u

* The tail step first kicks the outputs, a current into their capacitance, and the loop then
* pulls the common mode back to a level a few mV from where it was. Stability shows in how far
* the settling swings past that level, as a share of the kick: for a two-pole loop this is the
* ratio of successive extrema, exp(-pi zeta / sqrt(1 - zeta^2)), the same as its step overshoot.
let kick_up = peak - upper
let kick_down = lower - trough
if kick_up < 1m or kick_down < 1m
  echo "cmloop: the output common mode did not follow the tail step"
  quit 1
end
let overshoot_up = 100*(upper - past_up)/kick_up
let overshoot_down = 100*(past_down - lower)/kick_down
let overshoot_pct = max(overshoot_up, overshoot_down)
let kick_mv = 1000*kick_up
let shift_mv = 1000*(upper - before)
echo "cm_before_v = $&before"
echo "cm_shift_mv = $&shift_mv"
echo "kick_mv = $&kick_mv"
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
