{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
echo * gaincell idd data: per code d1: code and idd (A) as -i(Vdd) of the cell and the bias reference > {{ datafile }}
{% for code in codes -%}
alterparam {{ code_param }} = {{ code }}
reset
op
let code = {{ code }}
let idd = -i(vdd)
print code idd >> {{ datafile }}
destroy all
{% endfor -%}
{% endblock %}
