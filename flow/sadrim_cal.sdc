current_design sadrim_cal

# CLOCKS
create_clock -name ckcal -period 2.0 [get_ports CKCAL]

# The divider register's output net is the logic clock.
create_generated_clock -name clock -source [get_ports CKCAL] -divide_by 2 \
    [get_pins -of_objects [get_nets clock] -filter "direction == output"]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set inputs [get_ports {RSTN DEC}]
set outputs [get_ports {CODE[*] RESEN CMPEN DONE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# The timing block releases RSTN on CKCAL, which also clocks the divider.
set_input_delay -clock ckcal -max 0.5 [get_ports RSTN]
set_input_delay -clock ckcal -min 0.1 [get_ports RSTN]
set_input_delay -clock clock -max 1.0 [get_ports DEC]
set_input_delay -clock clock -min 0.1 [get_ports DEC]
set_output_delay -clock clock -max 1.0 $outputs
set_output_delay -clock clock -min 0.0 $outputs

# DEC comes from the comparator, asynchronous to the logic clock, and reaches
# only the first synchroniser register.
set_false_path -from [get_ports DEC]

# RSTN holds the divider in reset, so the logic clock's first edge after the
# release comes from the next CKCAL edge, one CKCAL period later. Bound that
# window, and drop the removal check against a logic edge that cannot occur.
set_max_delay 2.0 -from [get_ports RSTN] -to [get_clocks clock]
set_false_path -hold -from [get_ports RSTN] -to [get_clocks clock]
