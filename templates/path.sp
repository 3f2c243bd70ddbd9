* {{ title }}, path deck written by oswirepath.paths.owndeck
.include "{{ models }}"
.include "{{ cells }}"
.temp {{ temp }}
.option klu
{% if gear %}
.option method=gear
{% endif %}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* input ramp, {{ start_edge }}
vin in 0 pwl(0 {{ ramp_from }} {{ ramp_ps }}p {{ ramp_to }})

* Zero-volt sources join the ports to the end pins, so that the port and the pin can each be
* measured under its own name.
vjoin_in in {{ launch }} 0
vjoin_out {{ capture }} out 0
cload out 0 {{ load }}

* side inputs
{% for node, level in sources %}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}

* stages
{% for name, nodes, cell in instances %}
{{ name }} {{ nodes | join(' ') }} {{ cell }}
{% endfor %}
{% for label, elements in nets %}

* net {{ label }}
{% for name, first, second, value in elements %}
{{ name }} {{ first }} {{ second }} {{ value }}
{% endfor %}
{% endfor %}

.tran 1p {{ stop }}p 0 {{ limit }}p
{% for name, node, edge in measures %}
.meas tran {{ name }} when v({{ node }})={{ half }} {{ edge }}=1
{% endfor %}

.end
