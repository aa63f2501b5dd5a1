{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
* the routine: the untrimmed offset at the mid code {{ mid }}, both ends of the range, then
* {{ tbits }} successive-approximation steps on the bits of t (MSB first: keep a bit where the output
* has not yet crossed zero in the trim's own sense s), then the code found and the one above it
echo * gaincell trim data at d1 = {{ d1_text }}: i_mid, i_lo, i_hi (t = {{ mid }}, 0, {{ tmax }}), t_sar, i_t, t_next, i_next (A) > {{ datafile }}
* the routine's vectors live in the const plot (the current one here): made now, set below
let i_mid = 0
let i_lo = 0
let i_hi = 0
let s = 1
let t_sar = 0
let w = {{ msb_weight }}
let trial = 0
let v = 0
let i_t = 0
let t_next = 0
let i_next = 0
alterparam {{ trim_param }} = {{ mid }}
reset
op
let const.i_mid = i(vout)
alterparam {{ trim_param }} = 0
reset
op
let const.i_lo = i(vout)
alterparam {{ trim_param }} = {{ tmax }}
reset
op
let const.i_hi = i(vout)
if const.i_hi < const.i_lo
  let const.s = -1
end
while const.w >= 1
  let const.trial = const.t_sar + const.w
  alterparam {{ trim_param }} = $&const.trial
  reset
  op
  let const.v = i(vout) * const.s
  if const.v <= 0
    let const.t_sar = const.trial
  end
  let const.w = const.w / 2
  destroy all
end
alterparam {{ trim_param }} = $&const.t_sar
reset
op
let const.i_t = i(vout)
let const.t_next = const.t_sar
if const.t_sar < {{ tmax }}
  let const.t_next = const.t_sar + 1
end
alterparam {{ trim_param }} = $&const.t_next
reset
op
let const.i_next = i(vout)
destroy all
print i_mid i_lo i_hi t_sar i_t t_next i_next >> {{ datafile }}
{% endblock %}
