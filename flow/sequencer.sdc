current_design sequencer

# CLOCK
# CLK is the 32 MHz reference after the clock gate of the top level.
create_clock -name CLK -period 31.25 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_input_transition 0.2 [get_ports CLK]
set_input_transition 0.3 [get_ports DET]
set_input_transition 0.5 [get_ports {ENABLE RST_N}]
set_load 0.03 [all_outputs]

# COMPARATOR FLAG
# DET comes from the StrongARM latch, which is strobed from CLK through a clock
# gate, so it is timed from the clock edge at the port and not at the
# registers. The latest change is a slow decision near the threshold, and the
# earliest is the clear of DET that follows DET_EN falling.
set_input_delay -max 4.0 -clock CLK [get_ports DET]
set_input_delay -min 0.5 -clock CLK [get_ports DET]

# ASYNCHRONOUS RESETS
# ENABLE and RST_N clear every register at once, and their release reaches the
# counter and the outputs only through the two-stage synchroniser. The removal
# check is dropped, and the path to every reset pin is held within a third of
# the period in place of the recovery check.
set_input_delay 0.0 -clock CLK [get_ports {ENABLE RST_N}]
set_false_path -hold -from [get_ports {ENABLE RST_N}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {ENABLE RST_N}]

# OUTPUTS
set_output_delay -max 5.0 -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]
