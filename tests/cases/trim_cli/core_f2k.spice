* core_f2k stand-in: a parallel RLC tank with f0 = 2 kHz and Q = 5 at 27 C
* The inductor's current is the lowpass, whose phase crosses -90 deg at f0. The capacitor's tc1 moves f0 by
* -3.1 % at 70 C and +2.1 % at 0 C.
.subckt core_f2k VDD VSS IU IL IO IQ LPU LPL BPU BPL
Rtank IU VSS 62832
Ctank IU VSS 6.3326e-9 tc1=0.0015
Ltank IU sense 1
Vsense sense VSS 0
Flow LPU VSS Vsense 1
Gband BPU VSS IU VSS 7.9577e-5
Rlower IL VSS 1e6
Rio IO VSS 1e6
Riq IQ VSS 1e6
.ends
