{% macro fet(name, d, g, s, b, device, kind='pfet') -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ kind }}_01v8 w={{ '%g' | format(device.w / device.fingers) }} l={{ device.l }} m={{ device.fingers }} mult={{ device.fingers }}
{%- endmacro -%}
{% macro nfet(name, d, g, s, device) -%}
{{ fet(name, d, g, s, 'VSS', device, 'nfet') }}
{%- endmacro -%}
* {{ cell }}: geometric-mean splitter, I_BIAS = {{ '%.4g' | format(ibias) }} A, copy ratio {{ k }}
* The kit draws a device's mismatch from its w*l*mult and ignores m, so mult repeats m, as in the core.
.subckt {{ cell }} VDD VSS IIN IBIAS IUO ILO

* BIAS MIRROR
{{ nfet('XNIC', 'IBIAS', 'IBIAS', 'nb', bias) }}
{{ nfet('XNI', 'nb', 'nb', 'VSS', bias) }}
{{ nfet('XNAC', 'da', 'IBIAS', 'na', bias) }}
{{ nfet('XNA', 'na', 'nb', 'VSS', bias) }}
{{ nfet('XNBC', 'db', 'IBIAS', 'nbb', sink) }}
{{ nfet('XNB', 'nbb', 'nb', 'VSS', sink) }}
{{ nfet('XNRC', 'vb', 'IBIAS', 'nr', bias) }}
{{ nfet('XNR', 'nr', 'nb', 'VSS', bias) }}

* LOOP GATE REFERENCE
{{ fet('XR', 'vb', 'vb', 'VDD', 'VDD', reference) }}

* TRANSLINEAR LOOP
{{ fet('XA', 'da', 'vb', 's1', 's1', low) }}
{{ fet('XU', 'du', 'vb', 's2', 's2', loop) }}
{{ fet('XB', 'db', 'IIN', 's2', 's2', loop) }}
{{ fet('XL', 'IIN', 'IIN', 's1', 's1', loop) }}

* SOURCE FEEDS
{{ fet('XF1', 's1', 'da', 'VDD', 'VDD', feed) }}
{{ fet('XF2', 's2', 'db', 'VDD', 'VDD', feed) }}

* IU MIRROR INTO THE INPUT NODE
{{ nfet('XN1C', 'du', 'du', 'm1', mirror) }}
{{ nfet('XN1', 'm1', 'm1', 'VSS', mirror) }}
{{ nfet('XN2C', 'IIN', 'du', 'm2', mirror) }}
{{ nfet('XN2', 'm2', 'm1', 'VSS', mirror) }}

* OUTPUT COPIES
{{ fet('XUC', 'IUO', 'vb', 's2', 's2', copy) }}
{{ fet('XLC', 'ILO', 'IIN', 's1', 's1', copy) }}
.ends
