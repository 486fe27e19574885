{% from "block_codes.j2" import set_codes, code_sources, block_nodeset with context %}
{% from "trim_search.j2" import search with context %}
{{ cell }} step response of LP at the trimmed codes: IIN steps by {{ step_fraction | spice }} Io at {{ t_step | spice }} s
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Irefo 0 irefo dc {{ irefo | spice }}
Irefq 0 irefq dc {{ irefq | spice }}

* INPUT AND HELD OUTPUTS
* The step's height is set once the search has found the Io code; the pulse is at 0 in the .ac runs.
Iin 0 iin dc 0 ac 1 pulse(0 0 {{ t_step | spice }} 1u 1u 1 2)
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
* the trim bench's fallback to a transient operating point, for the same code pairs
optran 1 1 1 10u 20m 0
* made here, in the const plot, so that the runs after the search still see it
let step_height = 0

{{ search() }}
* STEP AT THE TRIMMED CODES
* The step is {{ step_fraction | spice }} of the Io DAC's nominal output at the trimmed code, Iu*(B + code).
let io_code = best_io
let iq_code = best_iq
{{ set_codes() }}
let step_height = {{ step_fraction | spice }} * {{ io_unit | spice }} * ({{ io_fixed }} + best_io)
alter @iin[pulse] = [ 0 $&step_height {{ t_step | spice }} 1u 1u 1 2 ]
tran {{ t_max | spice }} {{ t_stop | spice }} 0 {{ t_max | spice }}
let lp = i(vlpu) - i(vlpl)
wrdata {{ bench }}_lp.data lp

echo "f0 = {{ f0 | spice }}" > {{ bench }}.params
echo "target_db = {{ "%.6f" | format(target_db) }}" >> {{ bench }}.params
echo "f0_window = {{ f0_window | spice }}" >> {{ bench }}.params
echo "gain_window_db = {{ gain_window_db | spice }}" >> {{ bench }}.params
echo "trim_steps = {{ trim_steps }}" >> {{ bench }}.params
echo "steps = $&steps" >> {{ bench }}.params
echo "step = $&step_height" >> {{ bench }}.params
echo "t_step = {{ t_step | spice }}" >> {{ bench }}.params
echo "t_settle = {{ t_settle | spice }}" >> {{ bench }}.params
echo "t_stop = {{ t_stop | spice }}" >> {{ bench }}.params
echo "period = {{ period | spice }}" >> {{ bench }}.params
.endc

.end
