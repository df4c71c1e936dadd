# Interface timing of sar_logic
current_design sar_logic

# Edges are given as the Liberty's 20 to 80% slews. A linear ramp of 2 ns (the CLK source) is
# 1.2 ns there, and one of 5 ns (the tester) is 3 ns.

# Clock
create_clock -name clk -period 1000.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 1.2 [get_ports CLK]

# Tester inputs
# The tester changes its inputs at the falling CLK edge, half a period from the edge that takes
# them. Its 1 kOhm adds only picoseconds at these pin loads, so only the edge is given.
set tester_inputs [get_ports {RST_N START TEST TCODE[*]}]
set_input_delay -clock clk -clock_fall -max 50.0 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $tester_inputs
set_input_transition 3.0 $tester_inputs

# Comparator decision
# The latch decides once CMPCLK rises after the falling CLK edge and holds DEC through the next
# rising edge. We allow 300 ns for a slow decision near the threshold to settle.
set_input_delay -clock clk -clock_fall -max 300.0 [get_ports DEC]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports DEC]
set_input_transition 1.0 [get_ports DEC]

# Outputs to the analog block
# The DAC and the sampler get 300 ns to settle before the next decision starts at the falling
# CLK edge. The latch keeps its decision once CMPCLK falls, so they have no hold requirement.
# CMPCLK is CLK gated by idle, and only its enable is timed here. No register takes CMPCLK, so
# OpenSTA infers no gating check on the NOR. The RTL changes idle only while CLK is high.
set analog_outputs [get_ports {SAMPLE CMPCLK BP_N[*]}]
set_output_delay -clock clk -clock_fall -max 300.0 $analog_outputs
set_load 0.02 $analog_outputs

# Result outputs
# The host takes D and DONE at the next rising CLK edge.
set result_outputs [get_ports {D[*] DONE}]
set_output_delay -clock clk -max 100.0 $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs
set_load 0.05 $result_outputs

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
