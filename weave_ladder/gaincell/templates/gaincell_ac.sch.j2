{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
set wr_singlescale
set wr_vecnames
set appendwrite
let code = {{ first }}
echo * gaincell ac data: per code d1 the columns frequency (Hz) iout_re iout_im (A) for {{ iin_ac }} A ac into iin and then its end line > {{ datafile }}
while const.code <= {{ last }}
  alterparam {{ code_param }} = $&const.code
  reset
  ac dec {{ ppd }} {{ f_start }} {{ f_stop }}
  let iout_re = real(i(vout))
  let iout_im = imag(i(vout))
  let ac_n = length(frequency)
  wrdata {{ datafile }} iout_re iout_im
  echo {{ end }} >> {{ datafile }}
  destroy all
  let const.code = const.code + 1
end
{% endblock %}
