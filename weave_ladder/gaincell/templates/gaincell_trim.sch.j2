{% extends "gaincell_bench.sch.j2" %}
{% from "gaincell_codes.j2" import set_code, code_of -%}
{% block control -%}
* the routine: the untrimmed offset at t = {{ mid }}, the range's ends, {{ tbits }} successive-approximation
* steps on t (MSB first, a bit kept while the output has not crossed zero in the trim's sense s), then
* the code found and the one above; codes by alter on the bit sources
echo * gaincell trim data at d1 = {{ d1_text }}: d1, i_mid, i_lo, i_hi (t = {{ mid }}, 0, {{ tmax }}), t_sar, i_t, t_next, i_next, t_best, t_pair, vdd_v, then t_best and t_pair at vdd {{ vdd_lo }} and {{ vdd_hi }} V, i_mid_again, then per code at d1 = {{ one_t_d1 }} only i_one and i_one_pair (A, V) > {{ datafile }}
* the routine's vectors, in the const plot
{% for name in ("vdd_v", "vdd_now", "x", "d1", "i_mid", "i_lo", "i_hi", "t_sar", "trial", "w", "v", "i_t", "t_next", "i_next", "t_best", "t_pair", "i_vdd_lo", "i_pair_vdd_lo", "i_vdd_hi", "i_pair_vdd_hi", "i_mid_again", "code", "i_one", "i_one_pair") -%}
let {{ name }} = 0
{% endfor -%}
let s = 1
* the refreshed nodesets take effect
reset
op
let const.vdd_v = v(vdd)
let const.vdd_now = const.vdd_v
let const.d1 = {{ code_of("vd", bits) }}
let const.i_mid = i(vout)
destroy all
{{ set_code("vt", tbits, "0") -}}
op
let const.i_lo = i(vout)
destroy all
{{ set_code("vt", tbits, tmax) -}}
op
let const.i_hi = i(vout)
destroy all
if const.i_hi < const.i_lo
  let const.s = -1
end
let const.w = {{ msb_weight }}
while const.w >= 1
  let const.trial = const.t_sar + const.w
  {{ set_code("vt", tbits, "const.trial") | indent(2) }}
  op
  let const.v = i(vout) * const.s
  if const.v <= 0
    let const.t_sar = const.trial
  end
  let const.w = const.w / 2
  destroy all
end
{{ set_code("vt", tbits, "const.t_sar") -}}
op
let const.i_t = i(vout)
destroy all
let const.t_next = const.t_sar
if const.t_sar < {{ tmax }}
  let const.t_next = const.t_sar + 1
end
{{ set_code("vt", tbits, "const.t_next") -}}
op
let const.i_next = i(vout)
destroy all
let const.t_best = const.t_sar
let const.t_pair = const.t_next
if abs(const.i_next) < abs(const.i_t)
  let const.t_best = const.t_next
  let const.t_pair = const.t_sar
end
print d1 i_mid i_lo i_hi t_sar i_t t_next i_next t_best t_pair vdd_v >> {{ datafile }}
* the supply's drift of a trim made at the first vdd: t_best and t_pair at each vdd
alterparam vdd = {{ vdd_lo }}
reset
let const.vdd_now = {{ vdd_lo }}
{{ set_code("vt", tbits, "const.t_best") -}}
op
let const.i_vdd_lo = i(vout)
destroy all
{{ set_code("vt", tbits, "const.t_pair") -}}
op
let const.i_pair_vdd_lo = i(vout)
destroy all
alterparam vdd = {{ vdd_hi }}
reset
let const.vdd_now = {{ vdd_hi }}
{{ set_code("vt", tbits, "const.t_best") -}}
op
let const.i_vdd_hi = i(vout)
destroy all
{{ set_code("vt", tbits, "const.t_pair") -}}
op
let const.i_pair_vdd_hi = i(vout)
destroy all
* The mid code again at the first vdd, after three resets: i_mid_again equals i_mid only where
* the sample kept its mismatch.
alterparam vdd = $&const.vdd_v
reset
let const.vdd_now = const.vdd_v
op
let const.i_mid_again = i(vout)
destroy all
print i_vdd_lo i_pair_vdd_lo i_vdd_hi i_pair_vdd_hi i_mid_again >> {{ datafile }}
* one t over every d1: t_best and t_pair of d1 = {{ one_t_d1 }} at each d1 = {{ codes[0] }}..{{ codes[-1] }}
if const.d1 = {{ one_t_d1 }}
  let const.code = {{ codes[0] }}
  while const.code <= {{ codes[-1] }}
    {{ set_code("vd", bits, "const.code") | indent(4) }}
    {{ set_code("vt", tbits, "const.t_best") | indent(4) }}
    op
    let const.i_one = i(vout)
    destroy all
    {{ set_code("vt", tbits, "const.t_pair") | indent(4) }}
    op
    let const.i_one_pair = i(vout)
    destroy all
    print code i_one i_one_pair >> {{ datafile }}
    let const.code = const.code + 1
  end
end
{% endblock %}
