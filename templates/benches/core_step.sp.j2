{{ cell }} step response of LP: IIN steps by {{ step_fraction | spice }} Io at {{ t_step | spice }} s
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Iio 0 io dc {{ io | spice }}
Iiq 0 iq dc {{ iq | spice }}

* INPUT STEP AND HELD OUTPUTS
Iin 0 iin dc 0 pulse(0 {{ step | spice }} {{ t_step | spice }} 1u 1u 1 2)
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

.tran {{ t_max | spice }} {{ t_stop | spice }} 0 {{ t_max | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* ngspice falls back to a transient operating point by default; a zero step turns it off, so that an
* operating point that does not converge fails the run
optran 1 1 1 0 2n 0

* DATA: time, LP
run
let lp = i(vlpu) - i(vlpl)
wrdata {{ bench }}.data lp

echo "io = {{ io | spice }}" > {{ bench }}.params
echo "step = {{ step | spice }}" >> {{ bench }}.params
echo "t_step = {{ t_step | spice }}" >> {{ bench }}.params
echo "t_settle = {{ t_settle | spice }}" >> {{ bench }}.params
echo "t_stop = {{ t_stop | spice }}" >> {{ bench }}.params
echo "period = {{ period | spice }}" >> {{ bench }}.params
.endc

.end
