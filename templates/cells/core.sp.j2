{% macro fet(name, d, g, s, b, device, kind='pfet') -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ kind }}_01v8 w={{ '%g' | format(device.w / device.fingers) }} l={{ device.l }} m={{ device.fingers }} mult={{ device.fingers }}
{%- endmacro %}
{% macro nfet(name, d, g, s, device) -%}
{{ fet(name, d, g, s, 'VSS', device, 'nfet') }}
{%- endmacro %}
{% macro cap(name, top, bottom, device) -%}
{% for unit in range(device.units) %}
{{ name }}{{ unit }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ '%g' | format(device.side) }} l={{ '%g' | format(device.side) }}
{% endfor %}
{%- endmacro %}
* {{ cell }}: pseudo-differential class-AB log-domain biquad core, C = {{ '%.4g' | format(cap_f) }} F a node
* The kit draws a device's mismatch from its w*l*mult and ignores m, so mult repeats m; with m alone all
* fingers of a device would share one finger's mismatch.
.subckt {{ cell }}_half VDD VSS VR G2B VC VQ IOB IOC IUB IUC VCL G1 G2 G1O G2O BP LP SA SAO

* DIVISION A: Io*IU/W1, drawn from G1
{{ fet('XA2', 'ya', 'G1', 'sa', 'sa', translinear) }}
{{ fet('XA3', 'za', 'G2B', 'sa', 'sa', translinear) }}
{{ fet('XAC2', 'da', 'VC', 'ya', 'ya', cascode) }}
{{ fet('XAC3', 'r1', 'VC', 'za', 'za', cascode) }}
{{ fet('XAF', 'sa', 'da', 'VDD', 'VDD', feed) }}
{{ cap('XAM', 'da', 'sa', miller) }}
{{ nfet('XAS', 'da', 'IUC', 'ja', sink_cascode) }}
{{ nfet('XAS2', 'ja', 'IUB', 'VSS', input_sink) }}
* A standing Io through the feed keeps its gate, and so the cascodes, in range when IU is small.
{{ nfet('XAL', 'sa', 'IOC', 'jl', sink_cascode) }}
{{ nfet('XAL2', 'jl', 'IOB', 'VSS', sink) }}

* DIVISION B: Io*W2O/W1, drawn from G1
{{ fet('XB1', 'yb', 'G1', 'sb', 'sb', translinear) }}
{{ fet('XB2', 'zb', 'G2O', 'sb', 'sb', translinear) }}
{{ fet('XBC1', 'db', 'VC', 'yb', 'yb', cascode) }}
{{ fet('XBC2', 'r1', 'VC', 'zb', 'zb', cascode) }}
{{ fet('XBF', 'sb', 'db', 'VDD', 'VDD', feed) }}
{{ cap('XBM', 'db', 'sb', miller) }}
{{ nfet('XBS', 'db', 'IOC', 'jb', sink_cascode) }}
{{ nfet('XBS2', 'jb', 'IOB', 'VSS', sink) }}

* DIVISION C: Io*W1/W2, drawn from G2
{{ fet('XC1', 'yc', 'G2', 'sc', 'sc', translinear) }}
{{ fet('XC2', 'zc', 'G1', 'sc', 'sc', translinear) }}
{{ fet('XCC1', 'dc', 'VC', 'yc', 'yc', cascode) }}
{{ fet('XCC2', 'r2', 'VC', 'zc', 'zc', cascode) }}
{{ fet('XCF', 'sc', 'dc', 'VDD', 'VDD', feed) }}
{{ cap('XCM', 'dc', 'sc', miller) }}
{{ nfet('XCS', 'dc', 'IOC', 'jc', sink_cascode) }}
{{ nfet('XCS2', 'jc', 'IOB', 'VSS', sink) }}

* NEUTRALISERS
* XB2 and XC2 see their source follow the other state, so their gate charge couples the two
* integrators and acts as excess phase. These carry no current and couple the opposite sign.
{{ fet('XNB', 'sb', 'G2', 'sb', 'sb', translinear) }}
{{ fet('XNC', 'sc', 'G1O', 'sc', 'sc', translinear) }}
* S_A follows IU by n*UT*dIU/IU, and XA2's gate-to-well charge feeds that swing into G1 against division
* A's result, a lag of about 4 deg at f0. XNA sits on the other half's S_A, which moves the other way
* because IU*IL is fixed, and cancels it.
{{ fet('XNA', 'SAO', 'G1', 'SAO', 'SAO', translinear) }}

* RESULT MIRRORS
{{ nfet('XR1D', 'rb1', 'rb1', 'VSS', result) }}
{{ nfet('XR1E', 'r1', 'r1', 'rb1', result_cascode) }}
{{ nfet('XR1O', 'k1', 'rb1', 'VSS', result) }}
{{ nfet('XR1C', 'G1', 'r1', 'k1', result_cascode) }}
{{ nfet('XR2D', 'rb2', 'rb2', 'VSS', result) }}
{{ nfet('XR2E', 'r2', 'r2', 'rb2', result_cascode) }}
{{ nfet('XR2O', 'k2', 'rb2', 'VSS', result) }}
{{ nfet('XR2C', 'G2', 'r2', 'k2', result_cascode) }}

* INJECTED CURRENTS
{{ fet('XX1', 'G1', 'G1O', 'VR', 'VR', translinear) }}
{{ fet('XX2', 'G2', 'G2O', 'VR', 'VR', translinear) }}
{{ fet('XQ', 'G2', 'VQ', 'VDD', 'VDD', iq_mirror) }}

* FLOOR CLAMPS
{{ nfet('XK1', 'VDD', 'VCL', 'G1', clamp) }}
{{ nfet('XK2', 'VDD', 'VCL', 'G2', clamp) }}

* OUTPUT COPIES
{{ fet('XOB', 'BP', 'G1', 'VR', 'VR', translinear) }}
{{ fet('XOL', 'LP', 'G2', 'VR', 'VR', translinear) }}

* STATE CAPACITORS
{{ cap('XC1M', 'G1', 'VSS', state_cap) }}
{{ cap('XC2M', 'G2', 'VSS', state_cap) }}
.ends

.subckt {{ cell }} VDD VSS IU IL IO IQ LPU LPL BPU BPL{% if probe %} g1u g2u g1l g2l{% endif %}


* IO REFERENCE
{{ nfet('XIO', 'IO', 'IO', 'iob', sink_cascode) }}
{{ nfet('XIOB', 'iob', 'iob', 'VSS', sink) }}

* STATE RAIL
{{ fet('XRD', 'vbr', 'vbr', 'VDD', 'VDD', rail_diode) }}
{{ nfet('XRDS', 'vbr', 'IO', 'jrd', sink_cascode2) }}
{{ nfet('XRDS2', 'jrd', 'iob', 'VSS', sink2) }}
{{ fet('XRS', 'xr', 'vbr', 'VR', 'VR', translinear) }}
{{ nfet('XRSS', 'xr', 'IO', 'jrs', sink_cascode) }}
{{ nfet('XRSS2', 'jrs', 'iob', 'VSS', sink) }}
{{ fet('XRF', 'VR', 'xr', 'VDD', 'VDD', rail_feed) }}

* LOOP BIASES
* G2B carries the Io of division A in both halves, so its diode is four translinear devices at 4 Io.
{{ fet('XG2', 'g2b', 'g2b', 'VR', 'VR', g2_diode) }}
{{ nfet('XG2S', 'g2b', 'IO', 'jg', g2_cascode) }}
{{ nfet('XG2S2', 'jg', 'iob', 'VSS', g2_sink) }}
{{ fet('XVC', 'vc', 'vc', 'VR', 'VR', cascode_diode) }}
{{ nfet('XVCS', 'vc', 'IO', 'jv', sink_cascode) }}
{{ nfet('XVCS2', 'jv', 'iob', 'VSS', sink) }}

* IQ REFERENCE
{{ nfet('XIQ', 'IQ', 'IQ', 'VSS', iq_sink) }}
{{ nfet('XIQS', 'vq', 'IQ', 'VSS', iq_sink) }}
{{ fet('XIQP', 'vq', 'vq', 'VDD', 'VDD', iq_mirror) }}

* CLAMP BIAS
* gr sits where a state carries the replica's current density, one finger's share of Io, so the clamps
* start to conduct when a state exceeds Io times the finger count. The clamp diode's Io flows into gr too,
* so gr sinks 2 Io and the replica keeps Io whatever IQ is.
{{ fet('XIOP', 'vp', 'vp', 'VDD', 'VDD', mirror_p) }}
{{ nfet('XIOPS', 'vp', 'IO', 'jp', sink_cascode) }}
{{ nfet('XIOPS2', 'jp', 'iob', 'VSS', sink) }}
{{ fet('XCR', 'gr', 'gr', 'VR', 'VR', replica) }}
{{ nfet('XCRS', 'gr', 'IO', 'jr', sink_cascode2) }}
{{ nfet('XCRS2', 'jr', 'iob', 'VSS', sink2) }}
{{ fet('XCLP', 'vcl', 'vp', 'VDD', 'VDD', mirror_p) }}
{{ nfet('XCLD', 'vcl', 'vcl', 'gr', clamp_diode) }}

* INPUT DIODES
{{ nfet('XIU', 'IU', 'IU', 'iub', sink_cascode) }}
{{ nfet('XIUB', 'iub', 'iub', 'VSS', input_sink) }}
{{ nfet('XIL', 'IL', 'IL', 'ilb', sink_cascode) }}
{{ nfet('XILB', 'ilb', 'ilb', 'VSS', input_sink) }}

* HALVES
XU VDD VSS VR g2b vc vq iob IO iub IU vcl g1u g2u g1l g2l BPU LPU sau sal {{ cell }}_half
XL VDD VSS VR g2b vc vq iob IO ilb IL vcl g1l g2l g1u g2u BPL LPL sal sau {{ cell }}_half
.ends
