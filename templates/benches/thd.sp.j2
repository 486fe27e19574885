{{ cell }} THD of LP and BP at {{ f0 | spice }} Hz, Q = 1, sine of m*Io at IIN for m = {{ amplitudes | join(", ") }}
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES, IQ = Io
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Iio 0 io dc {{ io | spice }}
Iiq 0 iq dc {{ io | spice }}

* INPUT AND HELD OUTPUTS
* The sine's amplitude is set in the control section once Io is found.
Iin 0 iin dc 0 ac 1 sin(0 {{ io | spice }} {{ f0 | spice }})
Vlpu lpu 0 dc {{ vout | spice }}
Vlpl lpl 0 dc {{ vout | spice }}
Vbpu bpu 0 dc {{ vout | spice }}
Vbpl bpl 0 dc {{ vout | spice }}

* MISMATCH FLAG
* The kit's MC_MM_SWITCH is 1 in a Monte Carlo sample. Only m = 1 is run then, because no row takes the larger
* inputs over samples and they would triple each sample's run.
Vmismatch mismatch 0 dc {MC_MM_SWITCH}

xsplit vdd 0 iin ibias iu il {{ splitter }}
xdut vdd 0 iu il io iq lpu lpl bpu bpl {{ cell }}

* START OF THE OPERATING POINT
* In signoff's HSPICE mode one Monte Carlo sample at ss_hot found no operating point from the junction
* guesses; starting the state nodes near their voltage at rest finds it.
.nodeset v(xdut.g1u)={{ state_gate_v | spice }} v(xdut.g2u)={{ state_gate_v | spice }} v(xdut.g1l)={{ state_gate_v | spice }} v(xdut.g2l)={{ state_gate_v | spice }}

.ac dec {{ trim_points_per_decade }} {{ fstart | spice }} {{ fstop | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* ngspice falls back to a transient operating point by default; a zero step turns it off, so that an
* operating point that does not converge fails the run
optran 1 1 1 0 2n 0

* SEARCH STATE
* These vectors are made before the first run, in the const plot, so that every later run sees them.
let target_f0 = {{ f0 | spice }}
let io_now = {{ io | spice }}
let io_last = io_now
let f0_value = 0
let f0_last = 0
let ratio = 1
let runs = 0
let amplitude = 0
let mismatch_switch = 1
echo "" > {{ bench }}_search.data

* F0 SEARCH AT Q = 1
* f0 is proportional to Io, so the secant runs on ln(Io) against ln(f0). IQ follows Io.
repeat {{ trim_runs }}
  alter iio dc = io_now
  alter iiq dc = io_now
  run
  let lp_phase = cph(i(vlpu) - i(vlpl))
  let f0_value = 0
  meas ac f0_found when lp_phase=-1.5707963 cross=1 > {{ bench }}.meas
  let f0_value = f0_found
  let runs = runs + 1
  echo "$&io_now $&f0_value" >> {{ bench }}_search.data
  if abs(f0_value / target_f0 - 1) < {{ f0_tolerance | spice }}
    break
  end
  let ratio = target_f0 / f0_value
  if runs > 1
    if abs(ln(f0_value / f0_last)) > 1e-9
      let ratio = exp(ln(target_f0 / f0_value) * ln(io_now / io_last) / ln(f0_value / f0_last))
    end
  end
  if ratio > 2
    let ratio = 2
  end
  if ratio < 0.5
    let ratio = 0.5
  end
  let io_last = io_now
  let f0_last = f0_value
  let io_now = io_now * ratio
end

* SINE RUNS: time, LP, time, BP
* {{ periods }} periods at f0 from rest. The Q = 1 poles decay by exp(-pi) a period, so {{ settle_periods }} periods leave
* exp(-{{ settle_periods }}*pi) of the start-up, and the splitter comes within 5% of a small step a tenth of a period
* after it. THD is taken over the last {{ measure_periods }} periods, and the post prints how much the last one differs
* from the one before.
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

echo "io = {{ io | spice }}" > {{ bench }}.params
echo "f0 = {{ f0 | spice }}" >> {{ bench }}.params
echo "trim_runs = {{ trim_runs }}" >> {{ bench }}.params
echo "f0_tolerance = {{ f0_tolerance | spice }}" >> {{ bench }}.params
echo "periods = {{ periods }}" >> {{ bench }}.params
echo "measure_periods = {{ measure_periods }}" >> {{ bench }}.params
echo "harmonics = {{ harmonics }}" >> {{ bench }}.params
echo "t_max = {{ t_max | spice }}" >> {{ bench }}.params
echo "drift_limit_pct = {{ drift_limit_pct | spice }}" >> {{ bench }}.params
echo "multiples = {{ amplitudes | length }}" >> {{ bench }}.params
echo "mismatch = $&mismatch_switch" >> {{ bench }}.params
.endc

.end
