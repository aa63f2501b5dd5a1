{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
echo * gaincell noise data: per code d1: code then onoise_total_a, the output noise current (A rms) from {{ f_start }} to {{ f_stop }} Hz > {{ datafile }}
{% for code in codes -%}
alterparam {{ code_param }} = {{ code }}
reset
op
noise v({{ out_node }}) iin dec {{ ppd }} {{ f_start }} {{ f_stop }}
let code = {{ code }}
let onoise_total_a = onoise_total
print code onoise_total_a >> {{ datafile }}
destroy all
{% endfor -%}
{% endblock %}
