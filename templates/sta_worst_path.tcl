# worst path of {{ top }} on {{ liberty }}
read_liberty {{ liberty }}
read_verilog {{ netlist }}
link_design {{ top }}

# constraints
create_clock -name virtual -period {{ period_ps }}
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {{ transition_ps }} [all_inputs]
set_load {{ load_ff }} [all_outputs]

report_checks -path_delay max -digits 3
