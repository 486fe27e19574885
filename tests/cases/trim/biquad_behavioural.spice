* DEFAULTS
* A .param line placed after the .include of this file overrides any of these.
.param bq_iu_o=4.774e-11 bq_b_o=27 bq_iu_q=1.3034e-11 bq_b_q=24
.param bq_io=1.8e-9 bq_f0=2000 bq_f0_exponent=1
.param bq_ratio=5 bq_q=5 bq_q_exponent=1
.param bq_base=1e-9
.param bq_irefo=7.6e-10 bq_irefq=2.1e-10 bq_copy_error=0

.subckt biquad_f2k VDD VSS IIN IBIAS IREFO IREFQ DO4 DO3 DO2 DO1 DO0 DQ4 DQ3 DQ2 DQ1 DQ0 LPU LPL BPU BPL
* Io = bq_iu_o*(bq_b_o + Io code) and IQ = bq_iu_q*(bq_b_q + IQ code). f0 is bq_f0 at Io = bq_io and goes as
* Io^bq_f0_exponent, Q is bq_q at Io/IQ = bq_ratio and goes as (Io/IQ)^bq_q_exponent. Io and IQ scale with the
* currents into IREFO and IREFQ over bq_irefo and bq_irefq. The states x1 and x2 carry amperes of the input as
* volts: LP = x2 = w0^2/D(s) and BP = x1 + x2/Q = w0*(s + w0/Q)/D(s), with D(s) = s^2 + s*w0/Q + w0^2.

* REFERENCE LOADS
Rbias IBIAS VSS 1meg
Rrefo IREFO VSS 1meg
Rrefq IREFQ VSS 1meg

* CODES
* A bit is set above half the supply.
Bcode_o code_o VSS v = u(v(DO0, VSS) - v(VDD, VSS) / 2) + 2 * u(v(DO1, VSS) - v(VDD, VSS) / 2)
+ + 4 * u(v(DO2, VSS) - v(VDD, VSS) / 2) + 8 * u(v(DO3, VSS) - v(VDD, VSS) / 2)
+ + 16 * u(v(DO4, VSS) - v(VDD, VSS) / 2)
Bcode_q code_q VSS v = u(v(DQ0, VSS) - v(VDD, VSS) / 2) + 2 * u(v(DQ1, VSS) - v(VDD, VSS) / 2)
+ + 4 * u(v(DQ2, VSS) - v(VDD, VSS) / 2) + 8 * u(v(DQ3, VSS) - v(VDD, VSS) / 2)
+ + 16 * u(v(DQ4, VSS) - v(VDD, VSS) / 2)

* IO AND IQ, IN NANOAMPERES
Bio io VSS v = 1e9 * bq_iu_o * (bq_b_o + v(code_o)) * v(IREFO, VSS) / (1e6 * bq_irefo)
Biq iq VSS v = 1e9 * bq_iu_q * (bq_b_q + v(code_q)) * v(IREFQ, VSS) / (1e6 * bq_irefq)

* W0 AND Q
Bw w VSS v = 2 * pi * bq_f0 * pow(v(io) / (1e9 * bq_io), bq_f0_exponent)
Bq q VSS v = bq_q * pow(v(io) / (v(iq) * bq_ratio), bq_q_exponent)

* INPUT
* A splitter copy error e gives u = IIN + e*(IIN + sqrt(IIN^2 + 4*IBIAS^2))/2, with IBIAS read off its
* 1 meg load.
Rin IIN VSS 1
Bu u VSS v = v(IIN, VSS) + bq_copy_error * (v(IIN, VSS) + sqrt(v(IIN, VSS) * v(IIN, VSS)
+ + 4e-12 * v(IBIAS, VSS) * v(IBIAS, VSS))) / 2

* STATES
* The 1e12 ohm leaks keep the matrix regular before w0 is set, and move f0 and Q by under 1e-12.
B1 VSS x1 i = v(w) * (v(u) - v(x2)) - v(w) / v(q) * v(x1)
C1 x1 VSS 1
R1 x1 VSS 1e12
B2 VSS x2 i = v(w) * v(x1)
C2 x2 VSS 1
R2 x2 VSS 1e12

* OUTPUT HALVES
Blpu VDD LPU i = bq_base + v(x2) / 2
Blpl VDD LPL i = bq_base - v(x2) / 2
Bbpu VDD BPU i = bq_base + (v(x1) + v(x2) / v(q)) / 2
Bbpl VDD BPL i = bq_base - (v(x1) + v(x2) / v(q)) / 2

.ends biquad_f2k
