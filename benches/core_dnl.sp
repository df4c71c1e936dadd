DAC steps at the major carries on the drawn core, codes forced in one hold of VREF/2
.include $ROOT/spice/sar_preamp.spice
.include $ROOT/spice/sar_bias.spice

.param edge=5n
.param hold=1u
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}

* codes in the order of the converter's dnl bench, one a microsecond from the hold on
.param c0=128 c1=127 c2=64 c3=63 c4=32 c5=31 c6=0 c7=255
.param t1={hold + 1u} t2={hold + 2u} t3={hold + 3u} t4={hold + 4u} t5={hold + 5u} t6={hold + 6u} t7={hold + 7u}

* supplies and reference
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* input held at VREF/2 through 10 kOhm
VVIN VINS 0 {vref/2}
RVIN VINS VIN 10k

* SAMPLE falls at the hold
VSAMPLE SAMPLES 0 pwl(0 {vdd} {hold} {vdd} {hold + edge} 0)
RSAMPLE SAMPLES SAMPLE 1k

* BP_N[8:1] carry the code and BP_N0 stays low, as the logic drives them in test mode
VBP8 BPS8 0 pwl(0 {vdd*bit(c0,7)} {t1} {vdd*bit(c0,7)} {t1 + edge} {vdd*bit(c1,7)} {t2} {vdd*bit(c1,7)} {t2 + edge} {vdd*bit(c2,7)} {t3} {vdd*bit(c2,7)} {t3 + edge} {vdd*bit(c3,7)} {t4} {vdd*bit(c3,7)} {t4 + edge} {vdd*bit(c4,7)} {t5} {vdd*bit(c4,7)} {t5 + edge} {vdd*bit(c5,7)} {t6} {vdd*bit(c5,7)} {t6 + edge} {vdd*bit(c6,7)} {t7} {vdd*bit(c6,7)} {t7 + edge} {vdd*bit(c7,7)})
VBP7 BPS7 0 pwl(0 {vdd*bit(c0,6)} {t1} {vdd*bit(c0,6)} {t1 + edge} {vdd*bit(c1,6)} {t2} {vdd*bit(c1,6)} {t2 + edge} {vdd*bit(c2,6)} {t3} {vdd*bit(c2,6)} {t3 + edge} {vdd*bit(c3,6)} {t4} {vdd*bit(c3,6)} {t4 + edge} {vdd*bit(c4,6)} {t5} {vdd*bit(c4,6)} {t5 + edge} {vdd*bit(c5,6)} {t6} {vdd*bit(c5,6)} {t6 + edge} {vdd*bit(c6,6)} {t7} {vdd*bit(c6,6)} {t7 + edge} {vdd*bit(c7,6)})
VBP6 BPS6 0 pwl(0 {vdd*bit(c0,5)} {t1} {vdd*bit(c0,5)} {t1 + edge} {vdd*bit(c1,5)} {t2} {vdd*bit(c1,5)} {t2 + edge} {vdd*bit(c2,5)} {t3} {vdd*bit(c2,5)} {t3 + edge} {vdd*bit(c3,5)} {t4} {vdd*bit(c3,5)} {t4 + edge} {vdd*bit(c4,5)} {t5} {vdd*bit(c4,5)} {t5 + edge} {vdd*bit(c5,5)} {t6} {vdd*bit(c5,5)} {t6 + edge} {vdd*bit(c6,5)} {t7} {vdd*bit(c6,5)} {t7 + edge} {vdd*bit(c7,5)})
VBP5 BPS5 0 pwl(0 {vdd*bit(c0,4)} {t1} {vdd*bit(c0,4)} {t1 + edge} {vdd*bit(c1,4)} {t2} {vdd*bit(c1,4)} {t2 + edge} {vdd*bit(c2,4)} {t3} {vdd*bit(c2,4)} {t3 + edge} {vdd*bit(c3,4)} {t4} {vdd*bit(c3,4)} {t4 + edge} {vdd*bit(c4,4)} {t5} {vdd*bit(c4,4)} {t5 + edge} {vdd*bit(c5,4)} {t6} {vdd*bit(c5,4)} {t6 + edge} {vdd*bit(c6,4)} {t7} {vdd*bit(c6,4)} {t7 + edge} {vdd*bit(c7,4)})
VBP4 BPS4 0 pwl(0 {vdd*bit(c0,3)} {t1} {vdd*bit(c0,3)} {t1 + edge} {vdd*bit(c1,3)} {t2} {vdd*bit(c1,3)} {t2 + edge} {vdd*bit(c2,3)} {t3} {vdd*bit(c2,3)} {t3 + edge} {vdd*bit(c3,3)} {t4} {vdd*bit(c3,3)} {t4 + edge} {vdd*bit(c4,3)} {t5} {vdd*bit(c4,3)} {t5 + edge} {vdd*bit(c5,3)} {t6} {vdd*bit(c5,3)} {t6 + edge} {vdd*bit(c6,3)} {t7} {vdd*bit(c6,3)} {t7 + edge} {vdd*bit(c7,3)})
VBP3 BPS3 0 pwl(0 {vdd*bit(c0,2)} {t1} {vdd*bit(c0,2)} {t1 + edge} {vdd*bit(c1,2)} {t2} {vdd*bit(c1,2)} {t2 + edge} {vdd*bit(c2,2)} {t3} {vdd*bit(c2,2)} {t3 + edge} {vdd*bit(c3,2)} {t4} {vdd*bit(c3,2)} {t4 + edge} {vdd*bit(c4,2)} {t5} {vdd*bit(c4,2)} {t5 + edge} {vdd*bit(c5,2)} {t6} {vdd*bit(c5,2)} {t6 + edge} {vdd*bit(c6,2)} {t7} {vdd*bit(c6,2)} {t7 + edge} {vdd*bit(c7,2)})
VBP2 BPS2 0 pwl(0 {vdd*bit(c0,1)} {t1} {vdd*bit(c0,1)} {t1 + edge} {vdd*bit(c1,1)} {t2} {vdd*bit(c1,1)} {t2 + edge} {vdd*bit(c2,1)} {t3} {vdd*bit(c2,1)} {t3 + edge} {vdd*bit(c3,1)} {t4} {vdd*bit(c3,1)} {t4 + edge} {vdd*bit(c4,1)} {t5} {vdd*bit(c4,1)} {t5 + edge} {vdd*bit(c5,1)} {t6} {vdd*bit(c5,1)} {t6 + edge} {vdd*bit(c6,1)} {t7} {vdd*bit(c6,1)} {t7 + edge} {vdd*bit(c7,1)})
VBP1 BPS1 0 pwl(0 {vdd*bit(c0,0)} {t1} {vdd*bit(c0,0)} {t1 + edge} {vdd*bit(c1,0)} {t2} {vdd*bit(c1,0)} {t2 + edge} {vdd*bit(c2,0)} {t3} {vdd*bit(c2,0)} {t3 + edge} {vdd*bit(c3,0)} {t4} {vdd*bit(c3,0)} {t4 + edge} {vdd*bit(c4,0)} {t5} {vdd*bit(c4,0)} {t5 + edge} {vdd*bit(c5,0)} {t6} {vdd*bit(c5,0)} {t6 + edge} {vdd*bit(c6,0)} {t7} {vdd*bit(c6,0)} {t7 + edge} {vdd*bit(c7,0)})
RBP8 BPS8 BP_N8 1k
RBP7 BPS7 BP_N7 1k
RBP6 BPS6 BP_N6 1k
RBP5 BPS5 BP_N5 1k
RBP4 BPS4 BP_N4 1k
RBP3 BPS3 BP_N3 1k
RBP2 BPS2 BP_N2 1k
RBP1 BPS1 BP_N1 1k
RBP0 0 BP_N0 1k

XCORE VIN TOP SAMPLE BP_N8 BP_N7 BP_N6 BP_N5 BP_N4 BP_N3 BP_N2 BP_N1 BP_N0 VREF VDD 0 sar_core

* preamp input on TOP, as in the converter, with VTH from a divider of the reference
RTH1 VREFS VTH 100k
RTH2 VTH 0 100k
XBIAS VBP VDD 0 sar_bias
XPRE TOP VTH SAMPLE OUTP OUTN VBP VDD 0 sar_preamp
COUTP OUTP 0 10f
COUTN OUTN 0 10f

* the op must find the bias running, or the preamp's input load is wrong
.nodeset v(VBP)={vdd-1}

.control
set num_threads=1
save v(TOP) v(SAMPLE) v(VBP) v(VDD)
tran 5n 9.5u

meas tran sample_held find v(SAMPLE) at=1.5u
meas tran bias_gate find v(VBP) at=1.5u
meas tran supply find v(VDD) at=1.5u
if sample_held > 0.1
  echo "error: SAMPLE did not fall"
  quit 1
end
if bias_gate > supply - 0.2
  echo "error: the bias is not running"
  quit 1
end

* V(TOP) late in each code's microsecond
let m_128 = 1e3
let m_127 = 1e3
let m_64 = 1e3
let m_63 = 1e3
let m_32 = 1e3
let m_31 = 1e3
let m_0 = 1e3
let m_255 = 1e3
meas tran m_128 find v(TOP) at=1.9u
meas tran m_127 find v(TOP) at=2.9u
meas tran m_64 find v(TOP) at=3.9u
meas tran m_63 find v(TOP) at=4.9u
meas tran m_32 find v(TOP) at=5.9u
meas tran m_31 find v(TOP) at=6.9u
meas tran m_0 find v(TOP) at=7.9u
meas tran m_255 find v(TOP) at=8.9u
let missing = (m_128 gt 10) + (m_127 gt 10) + (m_64 gt 10) + (m_63 gt 10) + (m_32 gt 10) + (m_31 gt 10) + (m_0 gt 10) + (m_255 gt 10)
if missing > 0
  echo "error: a V(TOP) measure failed"
  quit 1
end
echo "top_128 = $&m_128"
echo "top_127 = $&m_127"
echo "top_64 = $&m_64"
echo "top_63 = $&m_63"
echo "top_32 = $&m_32"
echo "top_31 = $&m_31"
echo "top_0 = $&m_0"
echo "top_255 = $&m_255"
.endc
.end
