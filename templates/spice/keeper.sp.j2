{# ----------------------------------------------------------------------------
   keeper.sp.j2: control lines of keeper hold and flip probes
   ---------------------------------------------------------------------------- #}
{% macro widths(probe) %}
{% for keeper in probe.keepers %}
alterparam {{ probe.cell }} {{ keeper.param }}={{ probe.widths[keeper.param] }}
{% endfor %}
alterparam {{ probe.nodeset }}={{ probe.rail }}
reset
{% endmacro %}

{% macro echo_fields(probe) %}{% for keeper in probe.keepers %} {{ keeper.field }}=$&{{ keeper.field }}{% endfor %}{% endmacro %}

{% macro read_widths(probe) %}
{% for keeper in probe.keepers %}
let {{ keeper.field }} = {{ keeper.vector }}
{% endfor %}
{% endmacro %}

{% macro flip(probe, tstep, tmax) %}
* flip probe {{ probe.id }}
{{ widths(probe) -}}
{% for pin, pwl in probe.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cl capacitance = {{ probe.load }}
tran {{ tstep }} {{ probe.stop }} 0 {{ tmax }}
{% for check in probe.checks %}
meas tran s{{ loop.index0 }} find v(out) at={{ check.start }}
meas tran e{{ loop.index0 }} find v(out) at={{ check.end }}
{% endfor %}
{{ read_widths(probe) -}}
echo "@@ flip id={{ probe.id }}{{ echo_fields(probe) }}{% for check in probe.checks %} s{{ loop.index0 }}=$&s{{ loop.index0 }} e{{ loop.index0 }}=$&e{{ loop.index0 }}{% endfor %}"
destroy all
{% endmacro %}

{% macro hold(probe) %}
* hold probe {{ probe.id }}
{{ widths(probe) -}}
{% for state in probe.states %}
{% for pin, pwl in state.pwl.items() %}
alter @v{{ pin }}[pwl] = [ {{ pwl }} ]
{% endfor %}
op
let z = v(out)
{{ read_widths(probe) -}}
echo "@@ hold id={{ probe.id }}.{{ state.label }}{{ echo_fields(probe) }} z=$&z"
destroy all
{% endfor %}
{% endmacro %}

{% macro restore(probe) %}
* committed widths, echoed before the table points
{{ widths(probe) -}}
{{ read_widths(probe) -}}
{% if probe.keepers %}
echo "@@ keeper id=restored{{ echo_fields(probe) }}"
{% endif %}
{% endmacro %}
