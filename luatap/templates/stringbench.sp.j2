{{ string.name }} {{ cells_kind }} bench, normal operation and the parts on either side of the selected tap
.param vdd={{ corner.vdd }}
{{ header }}
.options {{ options }}
{{ cells }}
* string under test
xstring
{%- for group in string.ports|batch(12) %}
+ {{ group|join(" ") }}
{%- endfor %}
+ {{ string.name }}

* supply and terminals, H from its own source
vcc VCC 0 dc {vdd}
vh hs 0 dc {vdd}
rh hs H {{ closed_ohm }}
vl ls 0 dc 0
rl L ls {{ closed_ohm }}
iw 0 W dc 0

vcode code 0 dc 0
{% include "stringbench_code.sp.j2" %}
* selected tap
btap tapsel 0 v = 0
{%- for tap in string.taps %}
+ + (abs(v(fine) - {{ loop.index0 }}) < 0.5) * v({{ tap }})
{%- endfor %}

* tap drive, one level for each code
vhold hold 0 dc 0
{% for code in range(string.codes) -%}
vs{{ code }} s{{ code }} 0 dc 0
{% endfor -%}
bdrive dsrc 0 v = 0
{%- for code in range(string.codes) %}
+ + (abs(v(code) - {{ code }}) < 0.5) * v(s{{ code }})
{%- endfor %}
vsense dsrc drive dc 0

* tap hold, a conductance to the selected tap while hold is 1
{% for tap in string.taps -%}
bhold{{ loop.index0 }} drive {{ tap }} i = v(hold) * (abs(v(fine) - {{ loop.index0 }}) < 0.5) * {{ hold_siemens }} * (v(drive) - v({{ tap }}))
{% endfor %}
{% block control %}
.control
set numdgt=12
set wr_singlescale
* rusage totalcputime prints the elapsed time since ngspice started
rusage totalcputime

* run 1, normal operation and then I_W into W
dc vcode 0 {{ string.codes - 1 }} 1
set normal = $curplot
let ih = -i(vh)
let vtap = v(tapsel)
alter iw dc = {{ wiper_amp }}
dc vcode 0 {{ string.codes - 1 }} 1
set loaded = $curplot
let vw_load = v(W)
let vtap_load = v(tapsel)
setplot $normal
let vw_load = {$loaded}.vw_load
let vtap_load = {$loaded}.vtap_load
wrdata {{ run1 }} v(H) v(L) v(W) vtap ih vw_load vtap_load
rusage totalcputime

* run 2, the tap held at its level of run 1, first with H open and then with L open
alter iw dc = 0
alter vhold dc = 1
* each level is altered from the vector, because $& substitution keeps only six digits
{% for code in range(string.codes) -%}
alter vs{{ code }} dc = vtap[{{ code }}]
{% endfor -%}
alter rh = {{ open_ohm }}
dc vcode 0 {{ string.codes - 1 }} 1
set lower = $curplot
let vdrive_wl = v(drive)
let vl_wl = v(L)
let i_wl = i(vsense)
alter rh = {{ closed_ohm }}
alter rl = {{ open_ohm }}
dc vcode 0 {{ string.codes - 1 }} 1
let vh_hw = v(H)
let vdrive_hw = v(drive)
let i_hw = -i(vsense)
let vdrive_wl = {$lower}.vdrive_wl
let vl_wl = {$lower}.vl_wl
let i_wl = {$lower}.i_wl
wrdata {{ run2 }} vdrive_wl vl_wl i_wl vh_hw vdrive_hw i_hw
rusage totalcputime
* loading, expansion and parsing times
rusage all
.endc
.end
{% endblock %}
