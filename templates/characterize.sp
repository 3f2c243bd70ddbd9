* oswirepath characterisation of {{ cell }}, circuit written by oswirepath.cells.characterize
* ngspice reads it once in pipe mode (ngspice -p); characterize_runs.sp feeds every round.
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
* KLU, because Sparse 1.3 stalls on FAx1's parasitic network at fine steps (25 Newton
* iterations per time point, A->SN with B and CI low)
.option klu

.param vdd={{ vdd }}
.param slew=20p tr='slew/0.8' td={{ start_ps }}p tw=100p
{% for output in outputs %}
.param load_{{ output | lower }}=0
{% endfor %}

* supplies
vvdd vdd 0 'vdd'
vvss vss 0 0

* One source per input; a side input has equal low and high levels. Each ramp is one straight
* line cut into {{ segments }} pieces, because the corners are breakpoints that hold the time step to a
* fraction of the ramp while the input moves, and the step may grow once it has stopped.
{% for pin in inputs %}
{% set p = pin | lower %}
.param lo_{{ p }}=0 hi_{{ p }}=0
v{{ p }} {{ p }} 0 pwl(0 'lo_{{ p }}' 'td' 'lo_{{ p }}'
{% for k in range(1, segments + 1) %}
+ 'td+tr*{{ k }}/{{ segments }}' 'lo_{{ p }}+(hi_{{ p }}-lo_{{ p }})*{{ k }}/{{ segments }}'
{% endfor %}
+ 'td+tr+tw' 'hi_{{ p }}'
{% for k in range(1, segments + 1) %}
+ 'td+tr+tw+tr*{{ k }}/{{ segments }}' 'hi_{{ p }}+(lo_{{ p }}-hi_{{ p }})*{{ k }}/{{ segments }}'
{% endfor %}
+ )
{% endfor %}

xcell {{ ports | join(' ') }} {{ cell }}
{% for output in outputs %}
cload_{{ output | lower }} {{ output | lower }} 0 'load_{{ output | lower }}'
{% endfor %}

.end
