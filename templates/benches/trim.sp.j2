{% from "block_codes.j2" import code_sources, block_nodeset with context %}
{% from "trim_search.j2" import search with context %}
{{ cell }} trim search: Io and IQ codes that put f0 on {{ f0 | spice }} Hz and the BP peak on {{ "%.4f" | format(target_db) }} dB
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Irefo 0 irefo dc {{ irefo | spice }}
Irefq 0 irefq dc {{ irefq | spice }}

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0 ac 1
Vlpu lpu 0 dc {{ vout | spice }}
Vlpl lpl 0 dc {{ vout | spice }}
Vbpu bpu 0 dc {{ vout | spice }}
Vbpl bpl 0 dc {{ vout | spice }}

* CODES
{{ code_sources() }}
xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl {{ cell }}
{{ block_nodeset() }}
.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* At five of the first 40 ss_hot samples, gmin and source stepping both failed at one of the searched code
* pairs. A transient of 20 ms from rest, 20 times the slowest state's decay at Q = 5, then gives the operating
* point, and the codes and figures agree to five digits with runs that converged by other means.
optran 1 1 1 10u 20m 0

{{ search() }}
echo "f0 = {{ f0 | spice }}" > {{ bench }}.params
echo "target_db = {{ "%.6f" | format(target_db) }}" >> {{ bench }}.params
echo "f0_window = {{ f0_window | spice }}" >> {{ bench }}.params
echo "gain_window_db = {{ gain_window_db | spice }}" >> {{ bench }}.params
echo "trim_steps = {{ trim_steps }}" >> {{ bench }}.params
echo "steps = $&steps" >> {{ bench }}.params
.endc

.end
