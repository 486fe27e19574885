thd_fourier known distortion of a 2 kHz sine through a behavioural polynomial, for ngspice's fourier
* v(out) = x + 0.06*x^2 + 0.08*x^3 with x = sin(2*pi*2000*t): fundamental 1.06, 2nd 0.03, 3rd 0.02,
* so THD = sqrt(0.03^2 + 0.02^2)/1.06 = 3.4014 %

Vin in 0 dc 0 sin(0 1 2000)
Bout out 0 v = v(in) + 0.06 * v(in) * v(in) + 0.08 * v(in) * v(in) * v(in)
Rout out 0 1k

.tran 2.5u 3m 0 2.5u

.control
set num_threads=1
run
fourier 2000 v(out)
wrdata thd_fourier.data v(out)
.endc

.end
