{#- codes on bit sources: set by alter, read back from their dc values -#}
{% macro set_code(src, nbits, code) -%}
{% for k in range(nbits - 1, -1, -1) -%}
let const.x = const.vdd_now * (floor({{ code }} / {{ 2 ** k }}) - 2 * floor({{ code }} / {{ 2 ** (k + 1) }}))
alter {{ src }}{{ k }} dc = $&const.x
{% endfor -%}
{% endmacro -%}
{% macro code_of(src, nbits) -%}
floor(({% for k in range(nbits - 1, -1, -1) %}{{ 2 ** k }} * @{{ src }}{{ k }}[dc]{{ " + " if k else "" }}{% endfor %}) / @vdd[dc] + 0.5)
{%- endmacro -%}
