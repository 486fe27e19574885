{{ cell }} small-signal response from IIN to I(IUO) - I(ILO) at IIN = -Io, 0 and +Io
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0 ac 1
Vuo iuo 0 dc {{ vout | spice }}
Vlo ilo 0 dc {{ vout | spice }}

xdut vdd 0 iin ibias iuo ilo {{ cell }}

.ac dec {{ points_per_decade }} {{ fstart | spice }} {{ fstop | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
* ngspice falls back to a transient operating point by default; a zero step turns it off, so that an
* operating point that does not converge fails the run
optran 1 1 1 0 2n 0

* RUNS: frequency, real and imaginary I(IUO) - I(ILO) at IIN = 0, -top Io and +top Io
run
let difference = i(vuo) - i(vlo)
wrdata {{ bench }}.data difference
alter iin dc = {{ -io | spice }}
run
let difference = i(vuo) - i(vlo)
wrdata {{ bench }}_negative.data difference
alter iin dc = {{ io | spice }}
run
let difference = i(vuo) - i(vlo)
wrdata {{ bench }}_positive.data difference

echo "io = {{ io | spice }}" > {{ bench }}.params
echo "ibias = {{ ibias | spice }}" >> {{ bench }}.params
echo "k = {{ k | spice }}" >> {{ bench }}.params
echo "vout = {{ vout | spice }}" >> {{ bench }}.params
echo "f0 = {{ f0 | spice }}" >> {{ bench }}.params
echo "fstart = {{ fstart | spice }}" >> {{ bench }}.params
echo "fstop = {{ fstop | spice }}" >> {{ bench }}.params
echo "points_per_decade = {{ points_per_decade }}" >> {{ bench }}.params
.endc

.end
