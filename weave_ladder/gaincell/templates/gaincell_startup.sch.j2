{% extends "gaincell_bench.sch.j2" %}
{% block nodeset_use -%}
* nodesets for the reference ops alone: each transient runs with uic from every node at 0 V
{% endblock -%}
{% block start -%}
* no op here: the first analysis is the first code's transient
{% endblock -%}
{% block control -%}
* per code a transient with uic while vdd, vref, Ibias and the bits ramp from 0 in {{ ramp_us }} us, steps of at most {{ max_step_ns }} ns
* i(vout) and -i(vdd) averaged from {{ avg_from_us }} to {{ avg_to_us }} us; then the reference ops at the same codes
echo * gaincell startup data: per code d1: code then iout_tran (A) and idd_tran (A) averaged from {{ avg_from_us }} to {{ avg_to_us }} us after a {{ ramp_us }} us ramp from 0, iout_op and idd_op (A) of the op > {{ datafile }}
{% for code in codes -%}
let iout_tran_d{{ code }} = 0
let idd_tran_d{{ code }} = 0
{% endfor -%}
{% for code in codes -%}
alterparam {{ code_param }} = {{ code }}
reset
save i(vout) i(vdd)
tran {{ step }} {{ stop }} 0 {{ max_step }} uic
meas tran iout_avg avg i(vout) from={{ avg_from }} to={{ avg_to }}
meas tran idd_avg avg i(vdd) from={{ avg_from }} to={{ avg_to }}
let const.iout_tran_d{{ code }} = iout_avg
let const.idd_tran_d{{ code }} = -idd_avg
destroy all
{% endfor -%}
{% for code in codes -%}
alterparam {{ code_param }} = {{ code }}
reset
op
let code = {{ code }}
let iout_tran = const.iout_tran_d{{ code }}
let idd_tran = const.idd_tran_d{{ code }}
let iout_op = i(vout)
let idd_op = -i(vdd)
print code iout_tran idd_tran iout_op idd_op >> {{ datafile }}
destroy all
{% endfor -%}
{% endblock %}
