* dpp_unit, written by luatap.netlist from templates/dpp_unit.spice.j2
.subckt dpp_unit {{ ports }}
{% for i in range(size.parallel) -%}
XR{{ i }} P N GND {{ size.device }}_{{ "%.2f"|format(size.width)|replace(".", "p") }} l={{ size.length }}
{% endfor -%}
.ends dpp_unit
