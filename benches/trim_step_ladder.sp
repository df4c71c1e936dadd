Trim step of the threshold ladder alone at -40, 27 and 125 C

* supplies and reference
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VSUP VDD 0 {vdd}
VGND VSS 0 0

* TRIM pins as logic levels through 1 kOhm
VT5 TS5 0 0
VT4 TS4 0 0
VT3 TS3 0 0
VT2 TS2 0 0
VT1 TS1 0 0
VT0 TS0 0 0
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

Xthr VREF VTH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS sar_threshold

* The preamp's input as it loads VTH at a decision: XINN's gate, XSV open with INP on TOP
* (which sits near VTH then), and XSVD closed, with the 5 fF wire estimate of sar_afe.
XINN CASP VTH TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ITAIL VDD TAIL 0.625u
VCASP CASP 0 0.4
XSV INP S2 VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVD VTH S2B VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VS2 S2 0 0
VS2B S2B 0 {vdd}
VINP INP 0 {vref/2}
CWIRE_VTH VTH VSS 5f

* The default gmin of 1 pS from every node would pull tens of uV out of the 2.2 MOhm ladder.
.option reltol=1e-5 vntol=1e-8 gmin=1e-15

.control
set num_threads=1
op
let level = v(vdd)
set high = "$&level"

* 27 C first, since the other two steps are read against it
set drift = 0
foreach celsius 27 -40 125
  option temp = $celsius
  alter vt5 dc = 0
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  op
  let vth_0 = v(vth)
  set low = "$&vth_0"
  alter vt5 dc = $high
  alter vt4 dc = $high
  alter vt3 dc = $high
  alter vt2 dc = $high
  alter vt1 dc = $high
  alter vt0 dc = $high
  op
  let vth_63 = v(vth)
  let step = (vth_63 - $low) / 63 * 1e3
  echo "trim step at $celsius C, VTH at codes 0 and 63: $low V, $&vth_63 V"
  echo "step_mv = $&step"
  if $celsius = 27
    set reference = "$&step"
  else
    let deviation = abs(step / $reference - 1) * 100
    if deviation > $drift
      set drift = "$&deviation"
    end
  end
end
echo "drift_pct = $drift"
.endc
.end
