# Sequencer constraints

current_design sequencer

# Clock
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [all_inputs]

# Clock gates
# gclk = clk & en is an AND at the clk pin, so en must be steady while clk
# is high. The timer infers the check on the AND and the kit's clock-gating
# cell behind it; these are its margins.
set_clock_gating_check -setup 0.2 -hold 0.2 [get_clocks clk]

# Enable
# en changes only while clk is low, just after a falling edge.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports en]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports en]

# Phases and ready into the phase buffer
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
