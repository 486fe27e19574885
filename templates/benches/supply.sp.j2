{{ cell }} supply current at full-scale codes, Q = 1
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
* IREFQ is raised so that the IQ DAC's full scale equals the Io DAC's, Q = 1.
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Irefo 0 irefo dc {{ irefo | spice }}
Irefq 0 irefq dc {{ irefq | spice }}

* INPUT, HELD OUTPUTS AND CODES
Iin 0 iin dc 0
Vlpu lpu 0 dc {{ vout | spice }}
Vlpl lpl 0 dc {{ vout | spice }}
Vbpu bpu 0 dc {{ vout | spice }}
Vbpl bpl 0 dc {{ vout | spice }}
{% for bit in range(5) %}
Vdo{{ bit }} do{{ bit }} 0 dc {vdd}
Vdq{{ bit }} dq{{ bit }} 0 dc {vdd}
{% endfor %}

xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl {{ cell }}

* START OF THE OPERATING POINT
{% for node, voltage in nodeset %}
.nodeset v({{ node }})={{ "%.4f" | format(voltage) }}
{% endfor %}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
optran 1 1 1 0 2n 0

* DATA: current from VDD
op
let idd = -i(vdd)
echo "idd = $&idd" > {{ bench }}.data
echo "ibias = {{ ibias | spice }}" > {{ bench }}.params
echo "irefo = {{ irefo | spice }}" >> {{ bench }}.params
echo "irefq = {{ irefq | spice }}" >> {{ bench }}.params
.endc

.end
