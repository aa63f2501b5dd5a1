{% extends "gaincell_bench.sch.j2" %}
{% from "gaincell_codes.j2" import set_code, code_of -%}
{% block control -%}
* the scan: at every d1 from the parameter {{ d1_param }} to the parameter {{ stop_param }} (read off the
* probe source V{{ stop_param }}), the output at every trim code t = 0..{{ tmax }}, each code set by alter on the
* bit sources without reset (no nodeset on a gate node); per op the lines code, t and i_scan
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
