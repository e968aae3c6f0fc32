* {{ cell }}, written by luatap.netlist from templates/dpp_unit.spice.j2
.subckt {{ cell }} {{ ports }}
{% for i in range(size.parallel) -%}
XR{{ i }} P N GND {{ size.device }}_{{ "%.2f"|format(size.width)|replace(".", "p") }} l={{ size.length }}
{% endfor -%}
.ends {{ cell }}
