* {{ string.name }}, written by luatap.netlist from templates/dpp_string.spice.j2
.subckt {{ string.name }}
{%- for group in string.ports|batch(12) %}
+ {{ group|join(" ") }}
{%- endfor %}
* unit resistors
{% for unit in string.units -%}
X{{ unit.name }} {{ unit.high }} {{ unit.low }} GND {{ unit.cell }}
{% endfor -%}
{% if string.wires %}
* wiper-stage wiring
{% for wire in string.wires -%}
{{ wire.name }} {{ wire.low }} {{ wire.high }} {{ wire.ohm }}
{% endfor -%}
{% endif %}
* switches
{% for switch in string.switches -%}
X{{ switch.name }} {{ switch.a }} {{ switch.b }} {{ switch.phases|join(" ") }} VCC GND {{ switch.cell }}
{% endfor -%}
.ends {{ string.name }}
