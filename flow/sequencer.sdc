current_design brz_sequencer

create_clock -name CLK -period 10.0 [get_ports CLK]

# PD changes only while CLK is low, and its release comes at least t_wake
# (2.0 ns) before the next rising edge. Both edges are launched from the
# falling edge with 0 to 3 ns of delay, so the recovery and removal of both
# registers' reset pins are timed against the rising edge.
set_input_delay -clock CLK -clock_fall -max 3.0 [get_ports PD]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports PD]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports PD]

# Every output passes one gate of brz_clock before the rising edge that uses
# it, and 0.5 ns is kept for that gate.
set_output_delay -clock CLK -max 0.5 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
