# ------------------------------------------------------------------------------
# constraint.sdc -- READY sequencer at 1 MHz
# ------------------------------------------------------------------------------

current_design corvane_seq

set period   1000.0
set io_delay [expr {0.2 * $period}]

# Clock
create_clock -name CLK -period $period [get_ports CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  $io_delay -clock CLK [get_ports COUNT*]
set_output_delay $io_delay -clock CLK [all_outputs]

# Asynchronous clear
# PD and STARTED come from the analog side with no relation to CLK. They clear
# the registers at once, and the counter and READY hold their cleared values
# until the two-stage synchroniser releases them, so the clear keeps a bound on
# its recovery check and has no removal check.
set_input_delay 0 -clock CLK [get_ports {PD STARTED}]
set_max_delay -ignore_clock_latency $io_delay -from [get_ports {PD STARTED}]
set_false_path -hold -from [get_ports {PD STARTED}]

# Mode select
# LOWNOISE is a static mode pin taken through two flops, so no path from it is
# timed.
set_input_delay 0 -clock CLK [get_ports LOWNOISE]
set_false_path -from [get_ports LOWNOISE]
