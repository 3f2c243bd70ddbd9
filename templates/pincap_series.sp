* oswirepath series-resistor pin capacitance of {{ cell }} pin {{ pin }}, deck written by oswirepath.cells.pincap
{% if models %}
.include "{{ models }}"
{% endif %}
.include "{{ netlist }}"
.temp {{ temp }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* the pin charges through the resistor from a 1 ps step; vsense carries its current
vdrive drive 0 pwl(0 {{ start }} {{ step_ps }}p {{ start }} {{ step_end_ps }}p {{ end }})
vsense drive sense 0
rseries sense {{ pin }} {{ ohms }}
{% for name, level in side.items() %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

xcell {{ ports | join(' ') }} {{ cell }}
{% for output, load in loads.items() %}
cload_{{ output }} {{ output }} 0 {{ load }}f
{% endfor %}

.control
set num_threads=1
tran {{ resolution_ps }}p {{ tran_stop_ps }}p 0 {{ resolution_ps }}p
meas tran t50 trig v(drive) val={{ half }} {{ edge }}=1 targ v({{ pin }}) val={{ half }} {{ edge }}=1
meas tran settled find v({{ pin }}) at={{ stop_ps }}p
meas tran charge integ i(vsense) from=0 to={{ stop_ps }}p
echo "@ t50 $&t50 settled $&settled charge $&charge"
echo "@ end"
quit
.endc
.end
