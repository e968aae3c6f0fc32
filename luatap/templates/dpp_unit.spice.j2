* dpp_unit, written by luatap.netlist from templates/dpp_unit.spice.j2
.subckt dpp_unit {{ ports }}
{% for i in range(size.parallel) -%}
XR{{ i }} P N GND sky130_fd_pr__res_high_po_{{ "%.2f"|format(size.width)|replace(".", "p") }} l={{ size.length }}
{% endfor -%}
.ends dpp_unit
