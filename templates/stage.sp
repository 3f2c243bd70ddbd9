* {{ title }}, stage bench written by oswirepath.cells.stage
* ngspice reads it in pipe mode (ngspice -p) for one key; stage_runs.sp feeds its rounds.
.include "{{ models }}"
.include "{{ cells }}"
.temp {{ temp }}
.option klu

.param vdd={{ vdd }}
.param slew=20p tr='slew/0.8' td={{ start_ps }}p tw=100p
{% for name, value in params.items() %}
.param {{ name }}={{ value }}
{% endfor %}

* supplies
vvdd vdd 0 'vdd'
vvss vss 0 0

* Driver input: up, hold, down, hold. Each ramp is cut into {{ segments }} pieces whose corners are
* breakpoints, so the time step stays fine while the input moves.
vin in 0 pwl(0 0 'td' 0
{% for k in range(1, segments + 1) %}
+ 'td+tr*{{ k }}/{{ segments }}' 'vdd*{{ k }}/{{ segments }}'
{% endfor %}
+ 'td+tr+tw' 'vdd'
{% for k in range(1, segments + 1) %}
+ 'td+tr+tw+tr*{{ k }}/{{ segments }}' 'vdd-vdd*{{ k }}/{{ segments }}'
{% endfor %}
+ )

{% if driver %}
* driver
{% for node, level in driver.side.items() %}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
xdrv {{ driver.nodes | join(' ') }} {{ driver.cell }}
{% else %}
* ideal ramp at the driver pin
edrv drv 0 in 0 1
{% endif %}

* wire from drv to rcv
{% for element in wire %}
{{ element.name }} {{ element.first }} {{ element.second }} {{ element.value }}
{% endfor %}

{% if end == "capacitor" %}
* The capacitor stands for the pin; the copy of the receiving cell follows its node through a
* unity-gain source and so does not load it.
cend rcv 0 'cap'
ecopy copy 0 rcv 0 1
{% else %}
* receiving cell on its real pin
{% endif %}
{% for node, level in receiver.side.items() %}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}
xrcv {{ receiver.nodes | join(' ') }} {{ receiver.cell }}
{% for node, value in receiver.loads %}
c{{ node }} {{ node }} 0 {{ value }}
{% endfor %}

.end
