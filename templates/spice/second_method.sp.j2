* Tethra capacitance, second method: {{ cell }} pin {{ pin }} at {{ corner.name }}
* ----------------------------------------------------------------------------
* second_method.sp.j2: pin charge from a real driver's supply
* ----------------------------------------------------------------------------
* Rendered by tethra/capacitance.py; the rendered deck is generated, do not edit it.
* Two reference inverters see the same input. The first drives the pin, the
* second drives nothing, and the difference of their supply charges is the
* charge that the pin drew.

.lib "{{ models }}" {{ corner.process }}
.temp {{ corner.temp }}
.include "{{ netlist }}"
.include "{{ driver }}"

* supplies of the cell and of each driver
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0
VDL  drv_vdd_loaded 0 {{ vdd }}
VSL  drv_vss_loaded 0 0
VDB  drv_vdd_bare   0 {{ vdd }}
VSB  drv_vss_bare   0 0

* driver input and the other inputs
VDRV drive 0 pwl(0 0 1n 0)
{% for other in others %}
V{{ other }} in_{{ other }} 0 pwl(0 0 1n 0)
{% endfor %}

* loaded and bare drivers
XDL {{ loaded }} inv
XDB {{ bare }} inv

* cell and load
XDUT {{ ports }} {{ cell }}
CL out 0 {{ load }}

.control
set num_threads=1
{% for edge in edges %}

* {{ edge.name }} edge of the pin
alter @vdrv[pwl] = [ {{ edge.drive }} ]
{% for other, pwl in edge.others.items() %}
alter @v{{ other }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ tstep }} {{ edge.stop }} 0 {{ tmax }}
meas tran q_loaded integ i({{ edge.source }}l) from={{ edge.start }} to={{ edge.stop }}
meas tran q_bare integ i({{ edge.source }}b) from={{ edge.start }} to={{ edge.stop }}
meas tran swing find v(in_{{ pin }}) at={{ edge.end }}
echo "@@ second_method id={{ edge.name }} q_loaded=$&q_loaded q_bare=$&q_bare swing=$&swing"
destroy all
{% endfor %}
quit
.endc
.end
