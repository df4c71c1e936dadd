Trim ladder and tap selector

* supplies
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VSUP VDD 0 {vdd}
VGND VSS 0 0

* TRIM pins through 1 kOhm with 5 ns edges: 0, then 63 at 10 us, 31 at 70 us, 32 at 130 us
VT5 TS5 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 70u {vdd} 70.005u 0 130u 0 130.005u {vdd})
VT4 TS4 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 130u {vdd} 130.005u 0)
VT3 TS3 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 130u {vdd} 130.005u 0)
VT2 TS2 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 130u {vdd} 130.005u 0)
VT1 TS1 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 130u {vdd} 130.005u 0)
VT0 TS0 0 DC 0 PWL(0 0 10u 0 10.005u {vdd} 130u {vdd} 130.005u 0)
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

Xthr VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar_threshold
CWIRE_VTH VTH VSS 5f

* preamp input device on VTH; its drain swings 300 mV each microsecond from 190 us on
XLOAD DRAIN VTH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.35 ad=3.335 as=3.335 pd=23.58 ps=23.58
ITAIL VDD TAIL 0.625u
VDRAIN DRAIN 0 DC 0.3 PULSE(0.3 0.6 190u 5n 5n 495n 1u)

* The default gmin of 1 pS from every node pulls about 80 uV out of this 2.2 MOhm
* ladder, so it is lowered to show the tap voltages themselves.
.option reltol=1e-5 vntol=1e-8 gmin=1e-15

.control
set num_threads=1
let lsb_tenth = 0.1 * 1.2 / 256

* static levels
op
let vth_0 = v(vth)
let ladder_ua = -i(vrefs) * 1e6
echo "vth_0 = $&vth_0"
echo "ladder_ua = $&ladder_ua"
set vth0 = "$&vth_0"

alter vt5 dc = {vdd}
alter vt4 dc = {vdd}
alter vt3 dc = {vdd}
alter vt2 dc = {vdd}
alter vt1 dc = {vdd}
alter vt0 dc = {vdd}
op
let vth_63 = v(vth)
let step_mv = (vth_63 - $vth0) / 63 * 1e3
echo "vth_63 = $&vth_63"
echo "step_mv = $&step_mv"

alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let vth_32 = v(vth)
let mid_error_uv = (v(vth) - v(vref) / 2) * 1e6
let leak_shift_uv = (v(vth) - v(xthr.t32)) * 1e6
echo "vth_32 = $&vth_32"
echo "mid_error_uv = $&mid_error_uv"
echo "leak_shift_uv = $&leak_shift_uv"

* TRIM steps and the kick of the load
alter vt5 dc = 0
save v(vth)
tran 10n 210u 0 50n

meas tran final_63 find v(vth) at=69.9u
meas tran final_31 find v(vth) at=129.9u
meas tran final_32 find v(vth) at=189.9u
let window_63 = (time gt 10u) * (time lt 70u)
let window_31 = (time gt 70u) * (time lt 130u)
let window_32 = (time gt 130u) * (time lt 190u)
let out_63 = window_63 * (abs(v(vth) - final_63) gt lsb_tenth)
let out_31 = window_31 * (abs(v(vth) - final_31) gt lsb_tenth)
let out_32 = window_32 * (abs(v(vth) - final_32) gt lsb_tenth)
let settle_63 = vecmax(time * out_63) - 10u
let settle_31 = vecmax(time * out_31) - 70u
let settle_32 = vecmax(time * out_32) - 130u
let worst = (settle_63 + settle_31 + abs(settle_63 - settle_31)) / 2
let worst = (worst + settle_32 + abs(worst - settle_32)) / 2
let settle_63_us = settle_63 * 1e6
let settle_31_us = settle_31 * 1e6
let settle_32_us = settle_32 * 1e6
let settle_us = worst * 1e6
echo "settle_63_us = $&settle_63_us"
echo "settle_31_us = $&settle_31_us"
echo "settle_32_us = $&settle_32_us"
echo "settle_us = $&settle_us"

let window_kick = time gt 200u
let kick_uv = vecmax(window_kick * abs(v(vth) - final_32)) * 1e6
echo "kick_uv = $&kick_uv"
.endc
.end
