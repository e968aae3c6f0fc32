{% extends "stringbench.sp.j2" %}
{% block control %}
.control
set numdgt=12
set wr_singlescale
dc vcode 0 {{ string.codes - 1 }} 1
rusage totiter
wrdata {{ run1 }} v(W)
dc vcode {{ string.codes - 1 }} 0 -1
rusage totiter
wrdata {{ run2 }} v(W)
.endc
.end
{% endblock %}
