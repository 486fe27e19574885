{% macro fet(name, d, g, s, b, device, count=1, kind='nfet') -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ kind }}_01v8 w={{ '%g' | format(device.w / device.fingers) }} l={{ device.l }} m={{ device.fingers * count }} mult={{ device.fingers * count }}
{%- endmacro %}
{% macro pfet(name, d, g, s, device, count=1) -%}
{{ fet(name, d, g, s, 'VDD', device, count, 'pfet') }}
{%- endmacro %}
* {{ cell }}: 5-bit binary current DAC, OUT = Iu*({{ fixed }} + code) sourced, Iu = IREF/{{ reference_units * scale }}
* The kit draws a device's mismatch from its w*l*mult and ignores m, so mult repeats m.
.subckt {{ cell }} VDD VSS IREF D4 D3 D2 D1 D0 OUT

* REFERENCE
* Every unit is a self-cascoded pair, so the long bottom device sees the same drain voltage in the
* diode as at the output.
{{ fet('XRT', 'IREF', 'IREF', 'rm', 'VSS', cascode, reference_units) }}
{{ fet('XRB', 'rm', 'IREF', 'VSS', 'VSS', unit, reference_units) }}

* FIXED UNITS
{{ fet('XFT', 'sum', 'IREF', 'fm', 'VSS', cascode, fixed) }}
{{ fet('XFB', 'fm', 'IREF', 'VSS', 'VSS', unit, fixed) }}

* SWITCHED UNITS
{% for bit in range(5) %}
{% set count = 2 ** bit %}
{{ fet('XUT%d' % bit, 'u%d' % bit, 'IREF', 'um%d' % bit, 'VSS', cascode, count) }}
{{ fet('XUB%d' % bit, 'um%d' % bit, 'IREF', 'VSS', 'VSS', unit, count) }}
{{ fet('XSO%d' % bit, 'sum', 'on%d' % bit, 'u%d' % bit, 'VSS', switch, count) }}
{{ fet('XSD%d' % bit, 'dump', 'off%d' % bit, 'u%d' % bit, 'VSS', switch, count) }}
{% endfor %}

* CODE INVERTERS
{% for bit in range(5) %}
{{ fet('XIN%d' % bit, 'off%d' % bit, 'D%d' % bit, 'VSS', 'VSS', inverter_n) }}
{{ pfet('XIP%d' % bit, 'off%d' % bit, 'D%d' % bit, 'VDD', inverter_p) }}
{{ fet('XJN%d' % bit, 'on%d' % bit, 'off%d' % bit, 'VSS', 'VSS', inverter_n) }}
{{ pfet('XJP%d' % bit, 'on%d' % bit, 'off%d' % bit, 'VDD', inverter_p) }}
{% endfor %}

* OUTPUT MIRROR, {{ scale }}:1
{{ pfet('XPDB', 'pd', 'sum', 'VDD', mirror, scale) }}
{{ pfet('XPDT', 'sum', 'sum', 'pd', mirror_cascode, scale) }}
{{ pfet('XPOB', 'po', 'sum', 'VDD', mirror) }}
{{ pfet('XPOT', 'OUT', 'sum', 'po', mirror_cascode) }}

* DUMP
* The dump diode matches the output diode, so a unit that is switched off keeps its drain near the
* voltage that it has when switched on.
{{ pfet('XPQB', 'pq', 'dump', 'VDD', mirror, scale) }}
{{ pfet('XPQT', 'dump', 'dump', 'pq', mirror_cascode, scale) }}
.ends
