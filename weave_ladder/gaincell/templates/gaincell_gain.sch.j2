{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
let code = {{ first }}
echo * gaincell gain data: iin_ac (A) then per code d1: code then the op's vx_v fb_v (V) and iout_dc (A) then the ac's iout_re iout_im (A) at {{ f_hz }} Hz > {{ datafile }}
let iin_ac = {{ iin_ac }}
print iin_ac >> {{ datafile }}
while const.code <= {{ last }}
  alterparam {{ code_param }} = $&const.code
  reset
  op
  print code >> {{ datafile }}
  let vx_v = v(xdut.vx)
  let fb_v = v(xdut.fb)
  let iout_dc = i(vout)
  print vx_v fb_v iout_dc >> {{ datafile }}
  ac lin 1 {{ f_hz }} {{ f_hz }}
  let iout_re = real(i(vout))
  let iout_im = imag(i(vout))
  print iout_re iout_im >> {{ datafile }}
  destroy all
  let const.code = const.code + 1
end
{% endblock %}
