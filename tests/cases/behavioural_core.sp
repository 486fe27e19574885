.subckt core_f2k VDD VSS IU IL IO IQ LPU LPL BPU BPL
* Values come from global .param lines set by the including deck: core_f0 (f0 in Hz at I(IO) = core_io),
* core_io, core_q_scale (Q over I(IO)/I(IQ)) and core_base (nA in each output copy at rest).
* The states x1 and x2 are in nanoamperes: x1' = w0*(u - x2) - w0/Q*x1 and x2' = w0*x1, so that
* LP = x2 = w0^2/D(s) and BP = x1 + x2/Q = w0*(s + w0/Q)/D(s) with D(s) = s^2 + s*w0/Q + w0^2.

* INPUT AND REFERENCE SENSING
Riu IU VSS 1meg
Ril IL VSS 1meg
Rio IO VSS 1meg
Riq IQ VSS 1meg
Bu u VSS v = (v(IU, VSS) - v(IL, VSS)) * 1k

* W0 AND Q FROM THE REFERENCES
Bw w VSS v = 6.283185307179586 * core_f0 * v(IO, VSS) * 1e-6 / core_io
Bq q VSS v = core_q_scale * v(IO, VSS) / v(IQ, VSS)

* STATES
* The 1e12 ohm leaks keep the matrix regular before w0 is set, and move f0 and Q by under 1e-12.
B1 VSS x1 i = v(w) * (v(u) - v(x2)) - v(w) / v(q) * v(x1)
C1 x1 VSS 1
R1 x1 VSS 1e12
B2 VSS x2 i = v(w) * v(x1)
C2 x2 VSS 1
R2 x2 VSS 1e12

* OUTPUT COPIES
Blpu VDD LPU i = 1n * (core_base + v(x2) / 2)
Blpl VDD LPL i = 1n * (core_base - v(x2) / 2)
Bbpu VDD BPU i = 1n * (core_base + (v(x1) + v(x2) / v(q)) / 2)
Bbpl VDD BPL i = 1n * (core_base - (v(x1) + v(x2) / v(q)) / 2)

.ends core_f2k
