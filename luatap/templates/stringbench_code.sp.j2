* code fields
bfine fine 0 v = v(code) - {{ 2**string.fine_bits }} * floor((v(code) + 0.5) / {{ 2**string.fine_bits }})
{% for bit in range(string.fine_bits, string.bits) -%}
bbit{{ bit }} bit{{ bit }} 0 v = floor((v(code) + 0.5) / {{ 2**bit }}) - 2 * floor((v(code) + 0.5) / {{ 2**(bit + 1) }})
{% endfor %}
* switch phases, OFF at the ONB level and OFFB at the ON level
{% for switch in string.switches -%}
{% if switch.fine is not none -%}
{% set closed = "(abs(v(fine) - %d) < 0.5)" % switch.fine -%}
{% else -%}
{% set closed = "(abs(v(bit%d) - %d) < 0.5)" % (switch.bit, switch.level) -%}
{% endif -%}
{% set on, onb, off, offb = switch.phases -%}
b{{ on }} {{ on }} 0 v = {vdd} * {{ closed }}
b{{ onb }} {{ onb }} 0 v = {vdd} * (1 - {{ closed }})
b{{ off }} {{ off }} 0 v = {vdd} * (1 - {{ closed }})
b{{ offb }} {{ offb }} 0 v = {vdd} * {{ closed }}
{% endfor -%}
