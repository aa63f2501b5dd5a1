{% extends "gaincell_bench.sch.j2" %}
{% block nodeset_use -%}
* hold the transconductor's nodes at the sizing engine's own DC operating point at tt
* (weave_ladder/ota.py solve), vx, fb, iin and the ladders' inner nodes at vref. They serve the
* reference ops alone: each transient runs with uic, from every node at 0 V and with no op, so no
* nodeset reaches it.
{% endblock -%}
{% block start -%}
* no op here: the first analysis of the deck is the first code's transient
{% endblock -%}
{% block control -%}
* Per code: alterparam sets d1 and reset re-reads the deck. The transient starts at t = 0 with every
* node at 0 V (uic), while vdd, vref, Ibias and the bit sources rise together from 0 to their DC
* values at {{ ramp_us }} us (their PWLs); steps of at most {{ max_step_ns }} ns up to {{ stop_us }} us. The output's DC current
* i(vout) and the supply's -i(vdd) are averaged from {{ avg_from_us }} to {{ avg_to_us }} us. After every transient, the
* reference ops at the same codes (the PWLs' DC values, from the nodesets) give the values that the
* cell holds when it has come up.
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
