{# Macros shared by the benches of the whole block, whose Io and IQ codes are driven by the sources vdo0..4 and vdq0..4. #}
{% macro set_codes() %}
{% for name, code in (('vdo', 'io_code'), ('vdq', 'iq_code')) %}
{% for bit in range(5) %}
let level = {{ logic_v | spice }} * (floor({{ code }} / {{ 2 ** bit }} + 0.01) - 2 * floor({{ code }} / {{ 2 ** (bit + 1) }} + 0.01))
alter {{ name }}{{ bit }} dc = level
{% endfor %}
{% endfor %}
{% endmacro %}
{% macro code_sources() %}
{% for bit in range(5) %}
Vdo{{ bit }} do{{ bit }} 0 dc 0
Vdq{{ bit }} dq{{ bit }} 0 dc 0
{% endfor %}
{% endmacro %}
{% macro block_nodeset() %}
{% if nodeset %}

* START OF THE OPERATING POINT
* Every node of the block starts at its voltage at tt with the middle codes, from the sizing.
{% for node, voltage in nodeset %}
.nodeset v({{ node }})={{ "%.4f" | format(voltage) }}
{% endfor %}
{% endif %}
{% endmacro %}
