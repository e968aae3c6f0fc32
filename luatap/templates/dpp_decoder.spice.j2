* {{ decoder.name }}, written by luatap.netlist from templates/dpp_decoder.spice.j2
.subckt {{ decoder.name }}
{%- for group in decoder.ports|batch(12) %}
+ {{ group|join(" ") }}
{%- endfor %}
{% for gate in decoder.gates -%}
* {{ gate.kind }} {{ gate.name }}
{% for device in gate.devices() -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ decoder.size.nfet if device.kind == "n" else decoder.size.pfet }} w={{ device.width }} l={{ device.length }}
{% endfor -%}
{% endfor -%}
.ends {{ decoder.name }}
