current_design sasir_ctrl

# CLOCK
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]
set_clock_transition 0.2 [get_clocks clk_ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# en and clkok clear the two reset synchronisers, and up, dn, more and less
# enter two-flop synchronisers. None has a phase relation to clk_ref, so the
# first stage is allowed to go metastable and only the path to it is bounded.
set asynchronous [get_ports {en clkok up dn more less}]
set_input_transition 0.2 $asynchronous
set_input_delay 0 -clock clk_ref $asynchronous
set_max_delay 5 -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# phi1 and phi2 are one reference cycle apart at the switched capacitor's
# drivers, so every output must settle within 5 ns of the clock edge.
set_load 0.02 [all_outputs]
set_output_delay [expr 31.25 - 5] -clock clk_ref [all_outputs]
