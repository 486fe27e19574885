{{ cell }} supply current at Q = 1 and IIN = 0
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES, IQ = Io
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Iio 0 io dc {{ io | spice }}
Iiq 0 iq dc {{ io | spice }}

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0
Vlpu lpu 0 dc {{ vout | spice }}
Vlpl lpl 0 dc {{ vout | spice }}
Vbpu bpu 0 dc {{ vout | spice }}
Vbpl bpl 0 dc {{ vout | spice }}

xsplit vdd 0 iin ibias iu il {{ splitter }}
xdut vdd 0 iu il io iq lpu lpl bpu bpl {{ cell }}

* START OF THE OPERATING POINT
* In signoff's HSPICE mode one Monte Carlo sample at ss_hot found no operating point from the junction
* guesses; starting the state nodes near their voltage at rest finds it.
.nodeset v(xdut.g1u)={{ state_gate_v | spice }} v(xdut.g2u)={{ state_gate_v | spice }} v(xdut.g1l)={{ state_gate_v | spice }} v(xdut.g2l)={{ state_gate_v | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* ngspice falls back to a transient operating point by default; a zero step turns it off, so that an
* operating point that does not converge fails the run
optran 1 1 1 0 2n 0

* DATA: current delivered by VDD
op
let idd = -i(vdd)
echo "idd = $&idd" > {{ bench }}.data

echo "io = {{ io | spice }}" > {{ bench }}.params
echo "iq = {{ io | spice }}" >> {{ bench }}.params
echo "ibias = {{ ibias | spice }}" >> {{ bench }}.params
.endc

.end
