{% from "block_codes.j2" import set_codes, code_sources, block_nodeset with context %}
{{ cell }} THD of LP and BP at {{ f0 | spice }} Hz, Q = 1, Io code found at Q = 1, sine of m*Io at IIN for m = {{ amplitudes | join(", ") }}
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
* The IQ DAC stays at code {{ iq_code }}, and IREFQ follows the Io code so that its nominal output equals the Io DAC's,
* Q = 1: IREFQ = {{ irefq_per_io | spice }} A * (B + code) of the Io DAC.
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Irefo 0 irefo dc {{ irefo | spice }}
Irefq 0 irefq dc {{ (irefq_per_io * (io_fixed + middle_code)) | spice }}

* INPUT AND HELD OUTPUTS
* The sine's amplitude is set in the control section once the Io code is found.
Iin 0 iin dc 0 ac 1 sin(0 0 {{ f0 | spice }})
Vlpu lpu 0 dc {{ vout | spice }}
Vlpl lpl 0 dc {{ vout | spice }}
Vbpu bpu 0 dc {{ vout | spice }}
Vbpl bpl 0 dc {{ vout | spice }}

* CODES
{{ code_sources() }}
* MISMATCH FLAG
* The kit's MC_MM_SWITCH is 1 in a Monte Carlo sample. Only m = 1 is run then, because no row takes the larger
* inputs over samples and they would multiply each sample's run.
Vmismatch mismatch 0 dc {MC_MM_SWITCH}

xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl {{ cell }}
{{ block_nodeset() }}
.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* the trim bench's fallback to a transient operating point
optran 1 1 1 10u 20m 0

* SEARCH STATE
* These vectors are made before the first run, in the const plot, so that every later run sees them.
let target_f0 = {{ f0 | spice }}
let io_code = {{ middle_code }}
let iq_code = {{ iq_code }}
let level = 0
let irefq_now = 0
let f0_value = 0
let f0_middle = 0
let runs = 0
let done_code = vector(32) * 0
let f0_code = vector(32) * 0
let best_io = 0
let best_error = 0
let direction = 0
let io_try = 0
let steps = 0
let f0_kept = 0
let io_now = 0
let amplitude = 0
let mismatch_switch = 1
echo "" > {{ bench }}_search.data
{% macro evaluate(tag) %}
* an Io code is simulated once
if done_code[io_code] > 0
  let f0_value = f0_code[io_code]
else
{{ set_codes() | indent(2, true) }}
  let irefq_now = {{ irefq_per_io | spice }} * ({{ io_fixed }} + io_code)
  alter irefq dc = irefq_now
  ac dec {{ points_per_decade }} {{ fstart | spice }} {{ fstop | spice }}
  let lp_re = real(i(vlpu) - i(vlpl))
  let f0_found = 0
  meas ac f0_found when lp_re=0 cross=1
  let f0_value = f0_found
  let runs = runs + 1
  let done_code[io_code] = 1
  let f0_code[io_code] = f0_value
  echo "{{ tag }} $&io_code $&f0_value" >> {{ bench }}_search.data
end
{% endmacro %}

* IO CODE AT Q = 1
* The middle code's f0 predicts the code, with f0 as Io^{{ f0_exponent }}; the search then steps one code at a time
* towards the target while the f0 error falls. f0 rises with the code, so the step's sign follows the error's.
{{ evaluate(0) }}
let f0_middle = f0_value
if f0_middle > 0
  let io_code = floor(exp(ln(target_f0 / f0_middle) / {{ f0_exponent }}) * {{ io_fixed + middle_code }} - {{ io_fixed }} + 0.5)
end
if io_code < 0
  let io_code = 0
end
if io_code > 31
  let io_code = 31
end
{{ evaluate(1) }}
let best_io = io_code
let best_error = abs(f0_value / target_f0 - 1)
if f0_value <= 0
  let best_error = 1000
end
repeat {{ trim_steps }}
  let direction = 1
  if f0_code[best_io] > target_f0
    let direction = -1
  end
  let io_try = best_io + direction
  if io_try < 0
    break
  end
  if io_try > 31
    break
  end
  let io_code = io_try
{{ evaluate(2) | indent(2, true) }}
  if f0_value <= 0
    break
  end
  if abs(f0_value / target_f0 - 1) >= best_error
    break
  end
  let best_io = io_code
  let best_error = abs(f0_value / target_f0 - 1)
  let steps = steps + 1
end
let f0_kept = f0_code[best_io]
echo "3 $&best_io $&f0_kept" >> {{ bench }}_search.data

* SINE RUNS AT THE CODE FOUND: time, LP, time, BP
* Io is the Io DAC's nominal output at that code, Iu*(B + code). {{ periods }} periods at f0 from rest. The Q = 1
* poles decay by exp(-pi) a period, so {{ settle_periods }} periods leave exp(-{{ settle_periods }}*pi) of the start-up.
* THD is taken over the last {{ measure_periods }} periods, and the post prints how much the last one differs
* from the one before.
let io_code = best_io
{{ set_codes() }}
let irefq_now = {{ irefq_per_io | spice }} * ({{ io_fixed }} + best_io)
alter irefq dc = irefq_now
let io_now = {{ io_unit | spice }} * ({{ io_fixed }} + best_io)
echo "" > {{ bench }}_runs.data
{% for m in amplitudes %}
{% set pad = "" if loop.first else "  " %}
{% if loop.index == 2 %}
if mismatch_switch < 0.5
{% endif %}
{{ pad }}let amplitude = {{ m }} * io_now
{{ pad }}alter @iin[sin] = [ 0 $&amplitude {{ f0 | spice }} ]
{{ pad }}tran {{ t_max | spice }} {{ t_stop | spice }} 0 {{ t_max | spice }}
{{ pad }}let lp = i(vlpu) - i(vlpl)
{{ pad }}let bp = i(vbpu) - i(vbpl)
{{ pad }}wrdata {{ bench }}_m{{ m }}.data lp bp
{{ pad }}echo "{{ m }} $&io_now $&amplitude" >> {{ bench }}_runs.data
{% if loop.first %}
let mismatch_switch = v(mismatch)[0]
{% endif %}
{% if loop.last and not loop.first %}
end
{% endif %}
{% endfor %}

echo "f0 = {{ f0 | spice }}" > {{ bench }}.params
echo "io_unit = {{ io_unit | spice }}" >> {{ bench }}.params
echo "io_fixed = {{ io_fixed }}" >> {{ bench }}.params
echo "f0_window = {{ f0_window | spice }}" >> {{ bench }}.params
echo "trim_steps = {{ trim_steps }}" >> {{ bench }}.params
echo "steps = $&steps" >> {{ bench }}.params
echo "periods = {{ periods }}" >> {{ bench }}.params
echo "measure_periods = {{ measure_periods }}" >> {{ bench }}.params
echo "harmonics = {{ harmonics }}" >> {{ bench }}.params
echo "t_max = {{ t_max | spice }}" >> {{ bench }}.params
echo "drift_limit_pct = {{ drift_limit_pct | spice }}" >> {{ bench }}.params
echo "multiples = {{ amplitudes | length }}" >> {{ bench }}.params
echo "mismatch = $&mismatch_switch" >> {{ bench }}.params
.endc

.end
