* oswirepath sense-resistor pin capacitance of {{ cell }} pin {{ pin }}, deck written by oswirepath.cells.pincap
{% if models %}
.include "{{ models }}"
{% endif %}
.include "{{ netlist }}"
.temp {{ temp }}
* KLU, as in the characteriser's circuit, for FAx1's parasitic network
.option klu

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* the pin run's rising and falling ramps through a small resistor; vsense carries its current
vdrive drive 0 pwl(0 0 {{ ramp[0] }} 0 {{ ramp[1] }} {{ vdd }} {{ ramp[2] }} {{ vdd }} {{ ramp[3] }} 0)
vsense drive sense 0
rsense sense {{ pin }} {{ ohms }}
{% for name, level in side.items() %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

xcell {{ ports | join(' ') }} {{ cell }}
{% for output, load in loads.items() %}
cload_{{ output }} {{ output }} 0 {{ load }}f
{% endfor %}

.control
set num_threads=1
tran {{ step_ps }}p {{ tran_stop_ps }}p 0 {{ step_ps }}p
{% for m in edges %}
{% for name, level in m.crossings.items() %}
meas tran {{ name }} when v({{ pin }})={{ level }} td={{ m.begin_ps }}p {{ m.edge }}=1
{% endfor %}
meas tran charge_{{ m.edge }} integ i(vsense) from={{ m.charge_from }} to={{ m.charge_to }}
meas tran pin_{{ m.edge }} find v({{ pin }}) at={{ m.end_ps }}p
{% if output %}
meas tran output_{{ m.edge }} find v({{ output }}) at={{ m.end_ps }}p
echo "@ pincap {{ m.edge }} pin $&pin_{{ m.edge }} output $&output_{{ m.edge }} charge $&charge_{{ m.edge }}"
{% else %}
echo "@ pincap {{ m.edge }} pin $&pin_{{ m.edge }} charge $&charge_{{ m.edge }}"
{% endif %}
{% endfor %}
echo "@ end"
quit
.endc
.end
