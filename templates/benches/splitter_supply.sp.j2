{{ cell }} lowest supply: IIN swept over -Io..+Io at each VDD from {vdd} down to {{ vdd_min | spice }} V
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
.csparam vdd_top = {vdd}

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0
Vuo iuo 0 dc {{ vout | spice }}
Vlo ilo 0 dc {{ vout | spice }}

xdut vdd 0 iin ibias iuo ilo {{ cell }}

* CONTINUATION
* Under ngbehavior=hs, ngspice solves every .dc point as a new operating point
* from the junction guesses, with gmin stepping on the extracted netlist. With an
* event-driven instance in the circuit it starts each point from the one before
* instead, so this idle inverter makes the sweep some 50 times faster.
Aevent event_in event_out event_inverter
.model event_inverter d_inverter

.dc Iin {{ -io | spice }} {{ io | spice }} {{ (2 * io / (supply_points - 1)) | spice }} Vdd {vdd} {{ vdd_min | spice }} {{ -vdd_step | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
run

* DATA: IIN, I(IUO), IIN, I(ILO), IIN, VDD
wrdata {{ bench }}.data i(vuo) i(vlo) v(vdd)
echo "io = {{ io | spice }}" > {{ bench }}.params
echo "ibias = {{ ibias | spice }}" >> {{ bench }}.params
echo "k = {{ k | spice }}" >> {{ bench }}.params
echo "vout = {{ vout | spice }}" >> {{ bench }}.params
echo "f0 = {{ f0 | spice }}" >> {{ bench }}.params
echo "points = {{ supply_points }}" >> {{ bench }}.params
echo "vdd_top = $&vdd_top" >> {{ bench }}.params
echo "vdd_min = {{ vdd_min | spice }}" >> {{ bench }}.params
echo "vdd_step = {{ vdd_step | spice }}" >> {{ bench }}.params
.endc

.end
