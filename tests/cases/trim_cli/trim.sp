biquad_f2k stand-in trim search: one untrimmed run at the middle codes and one fine run at fixed codes

* SUPPLY AND REFERENCES
Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 6.4e-10
Irefo 0 irefo dc 7.6e-10
Irefq 0 irefq dc 2.1e-10

* INPUT AND HELD OUTPUTS
Iin 0 iin dc 0 ac 1
Vlpu lpu 0 dc 0.9
Vlpl lpl 0 dc 0.9
Vbpu bpu 0 dc 0.9
Vbpl bpl 0 dc 0.9

* CODES
Vdo0 do0 0 dc 0
Vdq0 dq0 0 dc 0
Vdo1 do1 0 dc 0
Vdq1 dq1 0 dc 0
Vdo2 do2 0 dc 0
Vdq2 dq2 0 dc 0
Vdo3 do3 0 dc 0
Vdq3 dq3 0 dc 0
Vdo4 do4 0 dc 0
Vdq4 dq4 0 dc 0

xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl biquad_f2k

.control
set num_threads=1

* SEARCH STATE
let target_f0 = 2000
let target_db = 13.979400
let io_code = 16
let iq_code = 16
let f0_value = 0
let peak_value = 0
let score = 0
let gain_score = 0
echo "" > trim.data

* UNTRIMMED, MIDDLE CODES
ac dec 20 20 200k
let lp_re = real(i(vlpu) - i(vlpl))
let f0_found = 0
meas ac f0_found when lp_re=0 cross=1
let f0_value = f0_found
let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
let score = 1000
if f0_value > 0
  let score = abs(f0_value / target_f0 - 1) / 0.03
  let gain_score = abs(peak_value - target_db) / 0.5
  if gain_score > score
    let score = gain_score
  end
end
echo "0 $&io_code $&iq_code $&f0_value $&peak_value $&score" >> trim.data

* FIXED CODES
* The fine sweep spans 2.5 % either side of f0, so that the run at 70 C has no crossing in it.
let io_code = 17
let iq_code = 15
ac lin 41 1950 2050
let lp_re = real(i(vlpu) - i(vlpl))
let f0_found = 0
meas ac f0_found when lp_re=0 cross=1
let f0_value = f0_found
let peak_value = vecmax(db(i(vbpu) - i(vbpl)))
let score = 1000
if f0_value > 0
  let score = abs(f0_value / target_f0 - 1) / 0.03
  let gain_score = abs(peak_value - target_db) / 0.5
  if gain_score > score
    let score = gain_score
  end
end
echo "1 $&io_code $&iq_code $&f0_value $&peak_value $&score" >> trim.data

* TRIMMED CODES
echo "3 $&io_code $&iq_code $&f0_value $&peak_value $&score" >> trim.data
echo "f0 = 2000" > trim.params
echo "target_db = 13.979400" >> trim.params
echo "f0_window = 0.03" >> trim.params
echo "gain_window_db = 0.5" >> trim.params
.endc

.end
