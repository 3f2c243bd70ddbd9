* {{ key }}: {{ name }}, commands piped to the stage bench by oswirepath.cells.stage
* Piped commands keep their case while the circuit was lowered, so every name here is lower case.
* Each edge is measured back from the first crossing of its far slew threshold, taking the last
* crossing of 50% and of the near threshold before it, because a fast input couples small bumps
* into the nodes that follow it.
set num_threads=1
{% if load %}
remcirc
source {{ load }}
{% endif %}
{% for run in runs %}

* {{ run.label }}
{% for name, value in run.params.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
option method={{ run.method }}
tran {{ first_step_ps }}p {{ "%.6g" % run.tran_stop_ps }}p 0 {{ "%g" % run.step_ps }}p
{% for edge in run.edges %}
{% set n = loop.index %}
meas tran fd{{ n }} when v(drv)={{ edge.drv_far }} td={{ edge.from_ps }}p {{ edge.drv }}=1
meas tran g{{ n }} trig v(in) val={{ edge.in_mid }} td={{ edge.from_ps }}p {{ edge.input }}=1 targ v(drv) val={{ edge.drv_mid }} td={{ edge.from_ps }}p to=$&fd{{ n }} {{ edge.drv }}=last
meas tran ds{{ n }} trig v(drv) val={{ edge.drv_near }} td={{ edge.from_ps }}p to=$&fd{{ n }} {{ edge.drv }}=last targ v(drv) val={{ edge.drv_far }} td={{ edge.from_ps }}p {{ edge.drv }}=1
meas tran fr{{ n }} when v(rcv)={{ edge.rcv_far }} td={{ edge.from_ps }}p {{ edge.drv }}=1
meas tran w{{ n }} trig v(drv) val={{ edge.drv_mid }} td={{ edge.from_ps }}p to=$&fd{{ n }} {{ edge.drv }}=last targ v(rcv) val={{ edge.rcv_mid }} td={{ edge.from_ps }}p to=$&fr{{ n }} {{ edge.drv }}=last
meas tran rs{{ n }} trig v(rcv) val={{ edge.rcv_near }} td={{ edge.from_ps }}p to=$&fr{{ n }} {{ edge.drv }}=last targ v(rcv) val={{ edge.rcv_far }} td={{ edge.from_ps }}p {{ edge.drv }}=1
meas tran fo{{ n }} when v({{ run.out }})={{ edge.out_far }} td={{ edge.from_ps }}p {{ edge.out }}=1
meas tran t{{ n }} trig v(in) val={{ edge.in_mid }} td={{ edge.from_ps }}p {{ edge.input }}=1 targ v({{ run.out }}) val={{ edge.out_mid }} td={{ edge.from_ps }}p to=$&fo{{ n }} {{ edge.out }}=last
meas tran s{{ n }} find v({{ run.out }}) at={{ edge.settle_ps }}p
meas tran p{{ n }} find v(rcv) at={{ edge.settle_ps }}p
{% endfor %}
let wire_r = {{ resistance_sum }}
let wire_c = {{ capacitance_sum }}
{% if run.cap %}
let end_c = @cend[capacitance]
echo "@ {{ run.id }} g1 $&g1 ds1 $&ds1 w1 $&w1 rs1 $&rs1 t1 $&t1 s1 $&s1 p1 $&p1 g2 $&g2 ds2 $&ds2 w2 $&w2 rs2 $&rs2 t2 $&t2 s2 $&s2 p2 $&p2 wr $&wire_r wc $&wire_c ce $&end_c"
{% else %}
echo "@ {{ run.id }} g1 $&g1 ds1 $&ds1 w1 $&w1 rs1 $&rs1 t1 $&t1 s1 $&s1 p1 $&p1 g2 $&g2 ds2 $&ds2 w2 $&w2 rs2 $&rs2 t2 $&t2 s2 $&s2 p2 $&p2 wr $&wire_r wc $&wire_c"
{% endif %}
destroy all
{% endfor %}
