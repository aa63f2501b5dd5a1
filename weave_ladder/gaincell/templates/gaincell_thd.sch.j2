{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
* per code: alterparam sets d1 and the amplitude {{ amp_param }} for {{ out_pk_ua }} uA peak out, then reset; the op is at zero input
* {{ settle }} periods to settle, then {{ record }} periods resampled to {{ step_ns }} ns ({{ nsamples }} samples)
set wr_vecnames
set wr_singlescale
set appendwrite
{% for run in runs if run.datafile -%}
echo * gaincell thd data: time (s) and iout the current i(vout) (A) at d1 = {{ run.code }} in {{ nsamples }} samples at {{ step_ns }} ns over {{ record }} periods of {{ f_khz }} kHz > {{ run.datafile }}
{% endfor -%}
echo * gaincell thd peaks data: per code d1: code then, over the record, vref_in_max_a and vref_in_min_a (A) the most positive and most negative current into the vref pin, fb_min_v and fb_max_v (V) the extremes of v(xdut.fb), iin_min_v and iin_max_v (V) those of v(iin) > {{ peaksfile }}
{% for run in runs -%}
alterparam {{ code_param }} = {{ run.code }}
alterparam {{ amp_param }} = {{ run.amp }}
reset
save i(vout) i(vrefin) v(xdut.fb) v(iin)
tran {{ step }} {{ tstop }} {{ tstart }} {{ max_step }}
linearize
let code = {{ run.code }}
let vref_in_max_a = vecmax(i(vrefin))
let vref_in_min_a = vecmin(i(vrefin))
let fb_min_v = vecmin(v(xdut.fb))
let fb_max_v = vecmax(v(xdut.fb))
let iin_min_v = vecmin(v(iin))
let iin_max_v = vecmax(v(iin))
print code vref_in_max_a vref_in_min_a fb_min_v fb_max_v iin_min_v iin_max_v >> {{ peaksfile }}
{% if run.datafile -%}
let iout = i(vout)
wrdata {{ run.datafile }} iout
{% endif -%}
destroy all
{% endfor -%}
{% endblock %}
