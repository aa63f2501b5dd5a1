{% extends "gaincell_bench.sch.j2" %}
{% from "gaincell_codes.j2" import set_code, code_of -%}
{% block control -%}
* every t = 0..{{ tmax }} at each d1 from {{ d1_param }} to {{ stop_param }} (read off the probe source V{{ stop_param }}), codes by alter
echo * gaincell trim scan data: per op code t i_scan (A) > {{ datafile }}
{% for name in ("vdd_now", "x", "code", "stop", "t", "i_scan") -%}
let {{ name }} = 0
{% endfor -%}
* the refreshed nodesets take effect
reset
op
let const.vdd_now = v(vdd)
let const.code = {{ code_of("vd", bits) }}
let const.stop = floor(@v{{ stop_param }}[dc] + 0.5)
destroy all
while const.code <= const.stop
  {{ set_code("vd", bits, "const.code") | indent(2) }}
  let const.t = 0
  while const.t <= {{ tmax }}
    {{ set_code("vt", tbits, "const.t") | indent(4) }}
    op
    let const.i_scan = i(vout)
    destroy all
    print code t i_scan >> {{ datafile }}
    let const.t = const.t + 1
  end
  let const.code = const.code + 1
end
{% endblock %}
