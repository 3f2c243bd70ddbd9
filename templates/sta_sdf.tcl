# {{ design }} timed again with the delays of its written SDF
read_liberty {{ liberty }}
read_verilog {{ verilog }}
link_design {{ design }}
read_sdc {{ sdc }}
read_sdf {{ sdf }}

set ends [find_timing_paths -from [get_ports {{ input }}] -to [get_ports {{ output }}] -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
    puts "oswirepath: [llength $ends] paths from {{ input }} to {{ output }}"
    exit 1
}
set path [[lindex $ends 0] path]
puts "arrival [$path arrival]"
puts "oswirepath: done"
