{#- a code on bit sources by alter: bit k of CODE (a control vector) times vdd_now -#}
{% macro set_code(src, nbits, code) -%}
{% for k in range(nbits - 1, -1, -1) -%}
let const.x = const.vdd_now * (floor({{ code }} / {{ 2 ** k }}) - 2 * floor({{ code }} / {{ 2 ** (k + 1) }}))
alter {{ src }}{{ k }} dc = $&const.x
{% endfor -%}
{% endmacro -%}
