{# The trim search of the block, shared by its trim and step benches. It leaves the trimmed codes in best_io and
   best_iq, and writes one line a simulated code pair to BENCH.data. #}
{% from "block_codes.j2" import set_codes with context %}
{% macro evaluate(tag) %}
* a code pair is simulated once; later checks read its figures back
let index = io_code * 32 + iq_code
if done_code[index] > 0
  let f0_value = f0_code[index]
  let peak_value = peak_code[index]
  let score = score_code[index]
else
{{ set_codes() | indent(2, true) }}
  ac lin {{ fine_points }} {{ fine_start | spice }} {{ fine_stop | spice }}
  let lp_re = real(i(vlpu) - i(vlpl))
  let f0_found = 0
  meas ac f0_found when lp_re=0 cross=1
  let f0_value = f0_found
  let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
{{ score() | indent(2, true) }}
  let runs = runs + 1
  let done_code[index] = 1
  let f0_code[index] = f0_value
  let peak_code[index] = peak_value
  let score_code[index] = score
  echo "{{ tag }} $&io_code $&iq_code $&f0_value $&peak_value $&score" >> {{ bench }}.data
end
{% endmacro %}
{% macro score() %}
* the worse of the two rows, 1 at either edge of its window, plus a tenth of the better one, so that the
* search still brings the better row in once the worse one cannot move; no crossing scores far outside
let score = 1000
if f0_value > 0
  let f0_score = abs(f0_value / target_f0 - 1) / {{ f0_window | spice }}
  let gain_score = abs(peak_value - target_db) / {{ gain_window_db | spice }}
  let score = f0_score + 0.1 * gain_score
  if gain_score > f0_score
    let score = gain_score + 0.1 * f0_score
  end
end
{% endmacro %}
{% macro search() %}
* SEARCH STATE
* These vectors are made before the first run, in the const plot, so that every later run sees them.
let target_f0 = {{ f0 | spice }}
let target_db = {{ "%.6f" | format(target_db) }}
let io_code = {{ middle_code }}
let iq_code = {{ middle_code }}
let runs = 0
let level = 0
let f0_value = 0
let peak_value = 0
let score = 0
let f0_score = 0
let gain_score = 0
let f0_middle = 0
let peak_middle = 0
let centre_io = 0
let centre_iq = 0
let moved = 0
let check_score = 0
let index = 0
let done_code = vector(1024) * 0
let f0_code = vector(1024) * 0
let peak_code = vector(1024) * 0
let score_code = vector(1024) * 0
let io_ratio = 1
let iq_ratio = 1
let best_io = io_code
let best_iq = iq_code
let best_score = 0
let found = 0
let next_score = 0
let next_io = 0
let next_iq = 0
let io_try = 0
let iq_try = 0
let f0_per_io = 0
let peak_per_io = 0
let peak_per_iq = 0
let best_f0 = 0
let best_peak = 0
let steps = 0
echo "" > {{ bench }}.data

* UNTRIMMED, MIDDLE CODES
* The wide sweep gives f0 and the peak even far from the target, where the fine sweep holds neither.
{{ set_codes() }}
ac dec {{ wide_points_per_decade }} {{ wide_start | spice }} {{ wide_stop | spice }}
let lp_re = real(i(vlpu) - i(vlpl))
let f0_found = 0
meas ac f0_found when lp_re=0 cross=1
let f0_value = f0_found
let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
{{ score() }}
let runs = runs + 1
echo "0 $&io_code $&iq_code $&f0_value $&peak_value $&score" >> {{ bench }}.data
let f0_middle = f0_value
let peak_middle = peak_value

* PREDICTED CODES
* f0 goes as Io^{{ f0_exponent }} and the peak as (Io/IQ)^{{ peak_exponent }}, so the IQ code is predicted at the
* predicted Io code, after it is held to 0..31.
if f0_middle > 0
  let io_ratio = exp(ln(target_f0 / f0_middle) / {{ f0_exponent }})
  let io_code = floor(io_ratio * {{ io_fixed + middle_code }} - {{ io_fixed }} + 0.5)
end
if io_code < 0
  let io_code = 0
end
if io_code > 31
  let io_code = 31
end
if f0_middle > 0
  let io_ratio = ({{ io_fixed }} + io_code) / {{ io_fixed + middle_code }}
  let iq_ratio = io_ratio * exp(ln(10) * (peak_middle - target_db) / (20 * {{ peak_exponent }}))
  let iq_code = floor(iq_ratio * {{ iq_fixed + middle_code }} - {{ iq_fixed }} + 0.5)
end
if iq_code < 0
  let iq_code = 0
end
if iq_code > 31
  let iq_code = 31
end
{{ evaluate(1) }}
let best_io = io_code
let best_iq = iq_code
let best_score = score
let best_f0 = f0_value
let best_peak = peak_value

* NEIGHBOURS
* The 3 by 3 check scores the eight neighbouring codes on both rows from the DAC's own steps, with f0 as
* Io^{{ f0_exponent }} and the peak as (Io/IQ)^{{ peak_exponent }}. The neighbour that scores best, if it beats the
* centre, is simulated, and the search steps on to it while the simulated score falls. Each .ac run needs its
* own operating point, about 2 s of CPU, which rules out simulating all eight at every step.
repeat {{ trim_steps }}
  let found = 0
  let next_score = best_score
  let f0_per_io = {{ f0_exponent }} * best_f0 / ({{ io_fixed }} + best_io)
  let peak_per_io = 20 * {{ peak_exponent }} / (ln(10) * ({{ io_fixed }} + best_io))
  let peak_per_iq = -20 * {{ peak_exponent }} / (ln(10) * ({{ iq_fixed }} + best_iq))
{% for io_step, iq_step in neighbours %}
  let io_try = best_io + {{ io_step }}
  let iq_try = best_iq + {{ iq_step }}
  if io_try >= 0
    if io_try <= 31
      if iq_try >= 0
        if iq_try <= 31
          let f0_value = best_f0 + {{ io_step }} * f0_per_io
          let peak_value = best_peak + {{ io_step }} * peak_per_io + {{ iq_step }} * peak_per_iq
{{ score() | indent(10, true) }}
          if score < next_score
            let next_score = score
            let next_io = io_try
            let next_iq = iq_try
            let found = 1
          end
        end
      end
    end
  end
{% endfor %}
  if found = 0
    break
  end
  let io_code = next_io
  let iq_code = next_iq
{{ evaluate(2) | indent(2, true) }}
  if score >= best_score
    break
  end
  let best_io = io_code
  let best_iq = iq_code
  let best_score = score
  let best_f0 = f0_value
  let best_peak = peak_value
  let steps = steps + 1
end

* SIMULATED CHECK
* The model's peak slope varies with Q by about a tenth, so each of the four codes one step away in Io or in
* IQ that the model scores within half of the best again is simulated too, and the search moves on while one
* of them scores better.
repeat {{ trim_steps }}
  let centre_io = best_io
  let centre_iq = best_iq
  let moved = 0
  let f0_per_io = {{ f0_exponent }} * best_f0 / ({{ io_fixed }} + best_io)
  let peak_per_io = 20 * {{ peak_exponent }} / (ln(10) * ({{ io_fixed }} + best_io))
  let peak_per_iq = -20 * {{ peak_exponent }} / (ln(10) * ({{ iq_fixed }} + best_iq))
  let check_score = best_score
{% for io_step, iq_step in ((1, 0), (-1, 0), (0, 1), (0, -1)) %}
  let io_code = centre_io + {{ io_step }}
  let iq_code = centre_iq + {{ iq_step }}
  let f0_value = best_f0 + {{ io_step }} * f0_per_io
  let peak_value = best_peak + {{ io_step }} * peak_per_io + {{ iq_step }} * peak_per_iq
{{ score() | indent(2, true) }}
  if score > 1.5 * check_score
    let io_code = -1
  end
  if io_code >= 0
    if io_code <= 31
      if iq_code >= 0
        if iq_code <= 31
{{ evaluate(4) | indent(10, true) }}
          if score < best_score
            let best_io = io_code
            let best_iq = iq_code
            let best_score = score
            let best_f0 = f0_value
            let best_peak = peak_value
            let moved = 1
          end
        end
      end
    end
  end
{% endfor %}
  if moved = 0
    break
  end
  let steps = steps + 1
end

* TRIMMED CODES
echo "3 $&best_io $&best_iq $&best_f0 $&best_peak $&best_score" >> {{ bench }}.data
{% endmacro %}
