* {{ cell }}: {{ name }}, commands piped to the ngspice process of the cell by oswirepath.cells.characterize
* Piped commands keep their case while the circuit was lowered, so every name here is lower case.
* The small print step makes ngspice start each run at a few femtoseconds; at its default first
* step of a tenth of the limit, FAx1 stopped on "timestep too small" before the input moved.
* Each edge is measured back from the crossing of its far slew threshold: the delay and the near
* slew threshold take their last crossing before it. The input couples into FAx1's SN through the
* gate capacitances, and at 5 ps SN bumps past 10% of the swing and back before its real edge.
set num_threads=1
{% for run in runs %}
{% set pin, output = run.pin | lower, run.output | lower %}

* {{ run.label }}
alterparam slew={{ run.slew_ps }}p
alterparam tw={{ run.hold_ps }}p
{% for name in outputs %}
alterparam load_{{ name | lower }}={{ run.loads[name] }}f
{% endfor %}
{% for name in inputs %}
alterparam lo_{{ name | lower }}={{ run.low[name] }}
alterparam hi_{{ name | lower }}={{ run.high[name] }}
{% endfor %}
reset
option method={{ run.method }}
tran {{ first_step_ps }}p {{ run.tran_stop_ps }}p 0 {{ run.step_ps }}p
meas tran f1 when v({{ output }})={{ run.slew_first[1] }} td=0 {{ run.first }}=1
meas tran d1 trig v({{ pin }}) val={{ run.input_rise }} td=0 rise=1 targ v({{ output }}) val={{ run.output_first }} td=0 to=$&f1 {{ run.first }}=last
meas tran t1 trig v({{ output }}) val={{ run.slew_first[0] }} td=0 to=$&f1 {{ run.first }}=last targ v({{ output }}) val={{ run.slew_first[1] }} td=0 {{ run.first }}=1
meas tran s1 find v({{ output }}) at={{ run.second_ps }}p
meas tran f2 when v({{ output }})={{ run.slew_second[1] }} td={{ run.second_ps }}p {{ run.second }}=1
meas tran d2 trig v({{ pin }}) val={{ run.input_fall }} td={{ run.second_ps }}p fall=1 targ v({{ output }}) val={{ run.output_second }} td={{ run.second_ps }}p to=$&f2 {{ run.second }}=last
meas tran t2 trig v({{ output }}) val={{ run.slew_second[0] }} td={{ run.second_ps }}p to=$&f2 {{ run.second }}=last targ v({{ output }}) val={{ run.slew_second[1] }} td={{ run.second_ps }}p {{ run.second }}=1
meas tran s2 find v({{ output }}) at={{ run.stop_ps }}p
{% if run.charge %}
meas tran q1 integ i(v{{ pin }}) from={{ start_ps }}p to={{ run.second_ps }}p
meas tran q2 integ i(v{{ pin }}) from={{ run.second_ps }}p to={{ run.stop_ps }}p
{% for name, window in run.charge_windows.items() %}
meas tran {{ name }} integ i(v{{ pin }}) from={{ window[0] }}p to={{ window[1] }}p
{% endfor %}
echo "@ {{ run.id }} d1 $&d1 t1 $&t1 s1 $&s1 d2 $&d2 t2 $&t2 s2 $&s2 q1 $&q1 q2 $&q2{% for name in run.charge_windows %} {{ name }} $&{{ name }}{% endfor %}"
{% else %}
echo "@ {{ run.id }} d1 $&d1 t1 $&t1 s1 $&s1 d2 $&d2 t2 $&t2 s2 $&s2"
{% endif %}
destroy all
{% endfor %}
