{# ----------------------------------------------------------------------------
   points.sp.j2: control lines that measure one delay, slew and charge point
   ---------------------------------------------------------------------------- #}
{% macro measure(point, tstep, tmax) %}
* point {{ point.id }}
{% for pin, pwl in point.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cl capacitance = {{ point.load }}
tran {{ tstep }} {{ point.stop }} 0 {{ tmax }}
let delay = 0
meas tran delay trig v(in_{{ point.pin }}) val={{ point.v_in }} {{ point.in_edge }}=1 td={{ point.td }} targ v(out) val={{ point.v_out }} {{ point.out_edge }}=1 td={{ point.td }}
let slew = 0
meas tran slew trig v(out) val={{ point.v_slew_first }} {{ point.out_edge }}=1 td={{ point.td }} targ v(out) val={{ point.v_slew_last }} {{ point.out_edge }}=1 td={{ point.td }}
let sin = 0
meas tran sin trig v(in_{{ point.pin }}) val={{ point.v_in_first }} {{ point.in_edge }}=1 td={{ point.td }} targ v(in_{{ point.pin }}) val={{ point.v_in_last }} {{ point.in_edge }}=1 td={{ point.td }}
{% if point.charge %}
meas tran q integ i(v{{ point.pin }}) from={{ point.td }} to={{ point.stop }}
{% endif %}
meas tran vstart find v(out) at={{ point.td }}
meas tran vend find v(out) at={{ point.end }}
let cl = @cl[capacitance]
{% for name, vector, _ in point.widths %}
let {{ name }} = {{ vector }}
{% endfor %}
echo "@@ point id={{ point.id }} delay=$&delay slew=$&slew sin=$&sin cl=$&cl vstart=$&vstart vend=$&vend{% if point.charge %} q=$&q{% endif %}{% for name, _, _ in point.widths %} {{ name }}=$&{{ name }}{% endfor %}"
destroy all
{% endmacro %}
