# Yosys synthesis of sar_logic onto sky130_fd_sc_hd, run from the project root
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/logic/sar_logic.v

# Probe and multi-domain cells stay out, as in the flow's platform
set dont_use {-dont_use *__probe* -dont_use *__lpflow*}

read_liberty -lib $liberty
read_slang rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten
select -assert-none {t:$_DLATCH*} {t:$_SR_*} {t:$dlatch} {t:$sr}

dfflibmap -liberty $liberty {*}$dont_use

# One clock buffer drives every flip-flop. The CLK pin arrives with 2 ns edges, and on such a slow
# edge the flip-flops lose the hold race of the short paths from one trial bit to the next.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie cells for constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# SAMPLE and DONE are one signal, and a SPICE subcircuit cannot join two ports, so the second
# port gets its own buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert -noinit
tee -q -o build/logic/sar_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
