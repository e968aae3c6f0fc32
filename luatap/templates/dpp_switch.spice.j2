* {{ cell }}, written by luatap.netlist from templates/dpp_switch.spice.j2
.subckt {{ cell }} {{ ports }}
* pass devices, bulks on BN (isolated p-well) and BP (switched n-well)
{% for i in range(size.n_fingers) -%}
XMN{{ i }} A ON B BN {{ size.nfet }} w={{ size.n_width }} l={{ size.length }}
{% endfor -%}
{% for i in range(size.p_fingers) -%}
XMP{{ i }} A ONB B BP {{ size.pfet }} w={{ size.p_width }} l={{ size.length }}
{% endfor %}
* dummy fingers at both ends of each pass device, gates on their wells, source and drain on the
* terminal of the outer pass finger
{% set n_end = "A" if size.n_fingers % 2 == 0 else "B" -%}
{% set p_end = "A" if size.p_fingers % 2 == 0 else "B" -%}
XDN0 A BN A BN {{ size.nfet }} w={{ size.n_width }} l={{ size.length }}
XDN1 {{ n_end }} BN {{ n_end }} BN {{ size.nfet }} w={{ size.n_width }} l={{ size.length }}
XDP0 A BP A BP {{ size.pfet }} w={{ size.p_width }} l={{ size.length }}
XDP1 {{ p_end }} BP {{ p_end }} BP {{ size.pfet }} w={{ size.p_width }} l={{ size.length }}

* on-state ties to terminal A, a transmission gate for each well, so that each well follows A
* from GND to VCC: the n device of BN's tie conducts near GND and its p device, in the BP well,
* near VCC; the p device of BP's tie conducts near VCC and its n device, in the BN well, near GND
XTN BN ON A BN {{ size.nfet }} w={{ size.tie_width }} l={{ size.tie_length }}
XTNP BN ONB A BP {{ size.pfet }} w={{ size.tie_width }} l={{ size.tie_length }}
XTP BP ONB A BP {{ size.pfet }} w={{ size.tie_width }} l={{ size.tie_length }}
XTPN BP ON A BN {{ size.nfet }} w={{ size.tie_width }} l={{ size.tie_length }}

* off-state ties, in the substrate and in the VCC n-well
XGN BN OFF GND GND {{ size.nfet }} w={{ size.tie_width }} l={{ size.tie_length }}
XGP BP OFFB VCC VCC {{ size.pfet }} w={{ size.tie_width }} l={{ size.tie_length }}
.ends {{ cell }}
