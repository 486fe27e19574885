{% from "block_codes.j2" import code_sources, block_nodeset with context %}
{{ cell }} untrimmed small-signal response from IIN to LP and BP at the sized codes ({{ io_code }}, {{ iq_code }}), at Q = {{ q | spice }} and at Q = 1
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
* At codes ({{ io_code }}, {{ iq_code }}) the DACs' nominal outputs are {{ io_ratio | spice }} and {{ iq_ratio | spice }} of the sized Io and IQ.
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
{% for bit in range(5) %}
Vdo{{ bit }} do{{ bit }} 0 dc {{ (logic_v * ((io_code // 2 ** bit) % 2)) | spice }}
Vdq{{ bit }} dq{{ bit }} 0 dc {{ (logic_v * ((iq_code // 2 ** bit) % 2)) | spice }}
{% endfor %}

xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl {{ cell }}
{{ block_nodeset() }}
.ac dec {{ points_per_decade }} {{ fstart | spice }} {{ fstop | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* the trim bench's fallback to a transient operating point
optran 1 1 1 10u 20m 0

* RUNS: frequency, real and imaginary LP, then BP; the second with IREFQ raised so that IQ = Io, Q = 1
run
let lp = i(vlpu) - i(vlpl)
let bp = i(vbpu) - i(vbpl)
wrdata {{ bench }}.data lp bp
alter irefq dc = {{ irefq_q1 | spice }}
run
let lp = i(vlpu) - i(vlpl)
let bp = i(vbpu) - i(vbpl)
wrdata {{ bench }}_q1.data lp bp

echo "f0 = {{ f0 | spice }}" > {{ bench }}.params
echo "q = {{ q | spice }}" >> {{ bench }}.params
echo "q_predicted = {{ q_predicted | spice }}" >> {{ bench }}.params
echo "fstart = {{ fstart | spice }}" >> {{ bench }}.params
echo "fstop = {{ fstop | spice }}" >> {{ bench }}.params
echo "points_per_decade = {{ points_per_decade }}" >> {{ bench }}.params
echo "io_code = {{ io_code }}" >> {{ bench }}.params
echo "iq_code = {{ iq_code }}" >> {{ bench }}.params
.endc

.end
