{% extends "gaincell_bench.sch.j2" %}
{% block control -%}
* Per code: alterparam sets d1 and the input's amplitude {{ amp_param }} (A, {{ out_pk_ua }} uA x d2 / d1, so
* that Iout is {{ out_pk_ua }} uA peak at every code), reset re-reads the deck, the op starts from the nodesets
* at zero input (the sine's value at t = 0). Transient: {{ settle }} periods to settle, then {{ record }} whole
* periods from {{ tstart_us }} us, resampled by linearize to a fixed {{ step_ns }} ns step ({{ nsamples }} samples, the
* last one step before the record's end) from steps of at most {{ max_step_ns }} ns. i(vout) is the output
* current, i(vrefin) the current into the cell's vref pin (through the 0 V ammeter Vrefin from vref),
* v(xdut.fb) CD2's input node. benches/thd.py takes the THD of the record of i(vout) at d1 = {{ first_code }}
* (harmonics 2 to 10 over the fundamental), and of the other records for information; benches/gaincell_post.py thd prints the extremes of fb at
* d1 = {{ first_code }} and, at each code, the most positive current into the vref pin (the peak that vref
* sources, vref_source_ua_dN) and minus the most negative (the peak that it sinks, vref_sink_ua_dN).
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
