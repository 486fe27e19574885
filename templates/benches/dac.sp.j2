{{ cell }} output over the 32 codes, held at {{ vout | spice }} V
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY, REFERENCE AND HELD OUTPUT
Vdd vdd 0 dc {vdd}
Iref 0 iref dc {{ iref | spice }}
Vout out 0 dc {{ vout | spice }}

* CODE
* One .dc sweep of vcode runs every code; each bit is a static level of the code's binary digit.
Vcode code 0 dc 0
{% for bit in range(5) %}
Bd{{ bit }} d{{ bit }} 0 v = {vdd} * (floor((v(code) + 0.25) / {{ 2 ** bit }}) - 2 * floor((v(code) + 0.25) / {{ 2 ** (bit + 1) }}))
{% endfor %}

xdut vdd 0 iref d4 d3 d2 d1 d0 out {{ cell }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-17

* DATA: code, output current, code, supply current with the reference
dc vcode 0 31 1
let iout = i(vout)
let idd = -i(vdd) + {{ iref | spice }}
wrdata {{ bench }}.data iout idd

echo "iu = {{ unit | spice }}" > {{ bench }}.params
echo "b = {{ fixed }}" >> {{ bench }}.params
echo "codes = 32" >> {{ bench }}.params
.endc

.end
