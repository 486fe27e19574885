{{ cell }} trim search: Io that puts f0 on {{ f0 | spice }} Hz, then IQ that puts the BP peak on {{ "%.4f" | format(peak_db) }} dB
{% for line in preamble %}
{{ line }}
{% endfor %}

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc {{ ibias | spice }}
Iio 0 io dc {{ io | spice }}
Iiq 0 iq dc {{ iq | spice }}

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0 ac 1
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

.ac dec {{ trim_points_per_decade }} {{ trim_fstart | spice }} {{ trim_fstop | spice }}

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
* ngspice falls back to a transient operating point by default; a zero step turns it off, so that an
* operating point that does not converge fails the run
optran 1 1 1 0 2n 0

* SEARCH STATE
* These vectors are made before the first run, in the const plot, so that every later run sees them.
let target_f0 = {{ f0 | spice }}
let target_db = {{ "%.6f" | format(peak_db) }}
let io_now = {{ io | spice }}
let iq_now = {{ iq | spice }}
let io_last = io_now
let iq_last = iq_now
let f0_value = 0
let f0_last = 0
let peak_value = 0
let peak_last = 0
let ratio = 1
let runs = 0
echo "" > {{ bench }}.data

* F0 SEARCH
* f0 is proportional to Io, so the secant runs on ln(Io) against ln(f0).
repeat {{ trim_runs }}
  alter iio dc = io_now
  run
  let lp_phase = cph(i(vlpu) - i(vlpl))
  let f0_value = 0
  meas ac f0_found when lp_phase=-1.5707963 cross=1 > {{ bench }}.meas
  let f0_value = f0_found
  let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
  let runs = runs + 1
  echo "1 $&io_now $&iq_now $&f0_value $&peak_value" >> {{ bench }}.data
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

* PEAK SEARCH
* The peak rises about as 1/IQ, so the secant runs on ln(IQ) against the peak in dB.
let runs = 0
repeat {{ trim_runs }}
  alter iiq dc = iq_now
  run
  let lp_phase = cph(i(vlpu) - i(vlpl))
  let f0_value = 0
  meas ac f0_found when lp_phase=-1.5707963 cross=1 > {{ bench }}.meas
  let f0_value = f0_found
  let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
  let runs = runs + 1
  echo "2 $&io_now $&iq_now $&f0_value $&peak_value" >> {{ bench }}.data
  if abs(peak_value - target_db) < {{ peak_tolerance_db | spice }}
    break
  end
  let ratio = exp(ln(10) * (peak_value - target_db) / 20)
  if runs > 1
    if abs(peak_value - peak_last) > 1e-9
      let ratio = exp((target_db - peak_value) * ln(iq_now / iq_last) / (peak_value - peak_last))
    end
  end
  if ratio > 2
    let ratio = 2
  end
  if ratio < 0.5
    let ratio = 0.5
  end
  let iq_last = iq_now
  let peak_last = peak_value
  let iq_now = iq_now * ratio
end

echo "io = {{ io | spice }}" > {{ bench }}.params
echo "iq = {{ iq | spice }}" >> {{ bench }}.params
echo "f0 = {{ f0 | spice }}" >> {{ bench }}.params
echo "peak_db = {{ "%.6f" | format(peak_db) }}" >> {{ bench }}.params
echo "trim_runs = {{ trim_runs }}" >> {{ bench }}.params
echo "f0_tolerance = {{ f0_tolerance | spice }}" >> {{ bench }}.params
echo "peak_tolerance_db = {{ peak_tolerance_db | spice }}" >> {{ bench }}.params
.endc

.end
