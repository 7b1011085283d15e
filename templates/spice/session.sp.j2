* Tethra session: {{ cell }} at {{ corner.name }}
* ----------------------------------------------------------------------------
* session.sp.j2: one ngspice session per cell and corner
* ----------------------------------------------------------------------------
* Rendered by tethra/decks.py; the rendered deck is generated, do not edit it.
* The session stays open after the last line, in ngspice's pipe mode, so that
* tethra/refine.py can measure added table points without loading the models
* again ({{ method }}).

.lib "{{ models }}" {{ corner.process }}
.temp {{ corner.temp }}
.include "{{ netlist }}"
{% if options %}
.option {{ options }}
{% endif %}
{% if nodeset %}

* internal node at its NULL level; keeper hold probes move it with alterparam
.param {{ nodeset }}={{ vdd }}
.nodeset v(xdut.{{ node }})={ {{- nodeset -}} }
{% endif %}

* supplies
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0

* inputs
{% for pin in pins %}
V{{ pin }} in_{{ pin }} 0 pwl(0 0 1n 0)
{% endfor %}

* cell and load
XDUT {{ ports }} {{ cell }}
CL out 0 {{ first_load }}

* corner witness
VWN wit_n 0 {{ vdd }}
XWN wit_n wit_n 0 0 {{ witness.n.model }} w={{ witness.n.w }} l={{ witness.n.l }}
VWP wit_p 0 {{ vdd }}
XWP 0 0 wit_p wit_p {{ witness.p.model }} w={{ witness.p.w }} l={{ witness.p.l }}

{% from "spice/points.sp.j2" import measure %}
.control
set num_threads=1

* witness
op
let id_n = -i(vwn)
let id_p = -i(vwp)
let supply = v(vpwr)
{% for name, vector, _ in widths %}
let {{ name }} = {{ vector }}
{% endfor %}
echo "@@ witness id=op id_n=$&id_n id_p=$&id_p supply=$&supply{% for name, _, _ in widths %} {{ name }}=$&{{ name }}{% endfor %}"
destroy all

{% if sweep %}
* truth sweep
{% for pin, pwl in sweep.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cl capacitance = {{ sweep.load }}
tran {{ tstep }} {{ sweep.stop }} 0 {{ tmax }}
{% for step in sweep.steps %}
meas tran level find v(out) at={{ step.at }}
{% for pin in pins %}
meas tran drive_{{ pin|lower }} find v(in_{{ pin }}) at={{ step.at }}
{% endfor %}
echo "@@ truth id={{ step.id }} level=$&level{% for pin in pins %} drive_{{ pin|lower }}=$&drive_{{ pin|lower }}{% endfor %}"
{% endfor %}
destroy all
{% endif %}

* delay, slew and capacitance points
{% for point in points %}
{{ measure(point, tstep, tmax) }}
{% endfor %}
.endc
.end
