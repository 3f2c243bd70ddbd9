* oswirepath characterisation of {{ cell }}, deck written by oswirepath.characterize
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}

.param vdd={{ vdd }}
.param slew=20p tr='slew/0.8' td={{ start_ps }}p tw=100p
{% for output in outputs %}
.param load_{{ output }}=0
{% endfor %}

* supplies
vvdd vdd 0 'vdd'
vvss vss 0 0

* one source per input; a side input has equal low and high levels
{% for pin in inputs %}
.param lo_{{ pin }}=0 hi_{{ pin }}=0
v{{ pin }} {{ pin }} 0 pwl(0 'lo_{{ pin }}' 'td' 'lo_{{ pin }}' 'td+tr' 'hi_{{ pin }}' 'td+tr+tw' 'hi_{{ pin }}' 'td+2*tr+tw' 'lo_{{ pin }}')
{% endfor %}

xcell {{ ports | join(' ') }} {{ cell }}
{% for output in outputs %}
cload_{{ output }} {{ output }} 0 'load_{{ output }}'
{% endfor %}

.control
set num_threads=1
{% for run in runs %}

* {{ run.label }}
alterparam slew={{ run.slew_ps }}p
alterparam tw={{ run.hold_ps }}p
{% for output in outputs %}
alterparam load_{{ output }}={{ run.loads[output] }}f
{% endfor %}
{% for pin in inputs %}
alterparam lo_{{ pin }}={{ run.low[pin] }}
alterparam hi_{{ pin }}={{ run.high[pin] }}
{% endfor %}
reset
tran {{ run.step_ps }}p {{ run.tran_stop_ps }}p 0 {{ run.step_ps }}p
meas tran d1 trig v({{ run.pin }}) val={{ run.input_rise }} td=0 rise=1 targ v({{ run.output }}) val={{ run.output_first }} td=0 {{ run.first }}=1
meas tran t1 trig v({{ run.output }}) val={{ run.slew_first[0] }} td=0 {{ run.first }}=1 targ v({{ run.output }}) val={{ run.slew_first[1] }} td=0 {{ run.first }}=1
meas tran s1 find v({{ run.output }}) at={{ run.second_ps }}p
meas tran d2 trig v({{ run.pin }}) val={{ run.input_fall }} td={{ run.second_ps }}p fall=1 targ v({{ run.output }}) val={{ run.output_second }} td={{ run.second_ps }}p {{ run.second }}=1
meas tran t2 trig v({{ run.output }}) val={{ run.slew_second[0] }} td={{ run.second_ps }}p {{ run.second }}=1 targ v({{ run.output }}) val={{ run.slew_second[1] }} td={{ run.second_ps }}p {{ run.second }}=1
meas tran s2 find v({{ run.output }}) at={{ run.stop_ps }}p
{% if run.charge %}
meas tran q1 integ i(v{{ run.pin }}) from={{ start_ps }}p to={{ run.second_ps }}p
meas tran q2 integ i(v{{ run.pin }}) from={{ run.second_ps }}p to={{ run.stop_ps }}p
echo "@ {{ run.id }} d1 $&d1 t1 $&t1 s1 $&s1 d2 $&d2 t2 $&t2 s2 $&s2 q1 $&q1 q2 $&q2"
{% else %}
echo "@ {{ run.id }} d1 $&d1 t1 $&t1 s1 $&s1 d2 $&d2 t2 $&t2 s2 $&s2"
{% endif %}
destroy all
{% endfor %}
echo "@ end"
quit
.endc
.end
