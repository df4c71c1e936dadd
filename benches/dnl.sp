DAC steps at the major carries, forced in test mode in one hold of VREF/2
.include $ROOT/benches/sar_adc_rtl.spice
.include $ROOT/benches/adc_fixture.spice

* test mode with START held high, each pair of codes adjacent in time
.param vin0={vref/2} vin1={vref/2} vin2={vref/2} vin3={vref/2} vin4={vref/2} vin5={vref/2} vin6={vref/2} vin7={vref/2}
.param vin_first=1 vin_period=1
.param trim=32 test=1
.param start_delay=1u start_width=1 start_period=2
.param c0=128 c1=127 c2=64 c3=63 c4=32 c5=31 c6=0 c7=255

XADC VIN VREF CLK RST_N START TEST TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D7 D6 D5 D4 D3 D2 D1 D0 DONE DEC VDD 0 sar_adc

* Device bypass and the KLU solver cut the CPU time by 25 to 45%.
.option bypass=1 klu
.control
set num_threads=1
save v(xadc.xafe.top) v(xadc.sample) v(VDD)
tran 5n 11.5u

* the hold must have started at 3.5 us
meas tran sample_held find v(xadc.sample) at=3.9u
meas tran supply find v(VDD) at=1u
if sample_held > supply/2
  echo "test mode did not hold the input"
  quit 1
end

* V(TOP) late in each cycle, after the DAC has settled
meas tran m_128 find v(xadc.xafe.top) at=4.4u
meas tran m_127 find v(xadc.xafe.top) at=5.4u
meas tran m_64 find v(xadc.xafe.top) at=6.4u
meas tran m_63 find v(xadc.xafe.top) at=7.4u
meas tran m_32 find v(xadc.xafe.top) at=8.4u
meas tran m_31 find v(xadc.xafe.top) at=9.4u
meas tran m_0 find v(xadc.xafe.top) at=10.4u
meas tran m_255 find v(xadc.xafe.top) at=11.4u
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
