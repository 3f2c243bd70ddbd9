# worst path of {{ design }} from {{ input }} to {{ output }}, with the figures of every stage
read_liberty {{ liberty }}
read_verilog {{ verilog }}
link_design {{ design }}
read_sdc {{ sdc }}
read_spef {{ spef }}
report_parasitic_annotation -report_unannotated

# Case analysis leaves every arc from a held side pin, every when arc of another state and the
# default arc of a pin pair with when arcs disabled for the path search, but OpenSTA 3.1.0 still
# sets the slew at a gate output over all of them. Disable them outright, so that the slew at each
# output comes from the arcs of the state that the side inputs hold.
foreach edge [join [get_timing_edges -of_objects [get_cells *]]] {
    if {[$edge is_disabled_constant]} {
        set_disable_timing $edge
    }
}

set ends [find_timing_paths -from [get_ports {{ input }}] -to [get_ports {{ output }}] -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
    puts "oswirepath: [llength $ends] paths from {{ input }} to {{ output }}"
    exit 1
}
puts "path_arrival [[lindex $ends 0] data_arrival_time]"
set path [[lindex $ends 0] path]
set start_edge [[$path start_path] edge]

# Path pins run from the endpoint back to the startpoint. The path at each pin is the one
# whose own pins are the rest of the worst path and whose start has the same edge.
set names {}
foreach pin [$path pins] {
    lappend names [get_full_name $pin]
}
set index 0
foreach pin [$path pins] {
    set rest [lrange $names $index end]
    set vertex [lindex [sta::Pin_vertices $pin] 0]
    set found 0
    foreach rf {rise fall} {
        set iterator [$vertex path_iterator $rf max]
        while {[$iterator has_next]} {
            set candidate [$iterator next]
            if {[[$candidate start_path] edge] ne $start_edge} {
                continue
            }
            set candidate_names {}
            foreach candidate_pin [$candidate pins] {
                lappend candidate_names [get_full_name $candidate_pin]
            }
            if {$candidate_names eq $rest} {
                puts "point [lindex $names $index] [$candidate edge] [$candidate arrival] [$vertex slew $rf max]"
                incr found
            }
        }
        $iterator finish
    }
    if {$found != 1} {
        puts "oswirepath: $found paths at [lindex $names $index]"
        exit 1
    }
    incr index
}

# the delay that the timing graph holds for every arc into each gate output and receiver pin,
# with the arc's condition and whether case analysis disabled it
proc print_edges {to_pin} {
    set vertex [lindex [sta::Pin_vertices $to_pin] end]
    set iterator [$vertex in_edge_iterator]
    while {[$iterator has_next]} {
        set edge [$iterator next]
        set cond [$edge cond]
        if {$cond eq ""} {
            set cond default
        }
        foreach arc [$edge timing_arcs] {
            puts "edge [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]] [$edge role]\
                [$edge is_disabled_constant] [$arc from_edge] [$arc to_edge] [lindex [$edge arc_delays $arc] end]\
                {$cond}"
        }
    }
    $iterator finish
}
foreach pin [lrange [$path pins] 0 end-1] {
    print_edges $pin
}

# every delay calculation block of each gate on the path
foreach {instance from to} { {% for stage in stages %}{{ stage.instance }} {{ stage.input }} {{ stage.output }} {% endfor %}} {
    puts "dcalc begin $instance"
    report_dcalc -from $instance/$from -to $instance/$to -digits 4
    puts "dcalc end $instance"
}

write_sdf -digits 4 {{ sdf }}
{% if spice %}

# the deck of the same path, against the flavour's flat subcircuits
write_path_spice -path_args [list -from [get_ports {{ input }}] -to [get_ports {{ output }}]] \
    -spice_file {{ spice.prefix }} -lib_subckt_file {{ spice.subckt }} -model_file {{ spice.models }} \
    -power VDD -ground VSS -simulator ngspice
{% endif %}
puts "oswirepath: done"
