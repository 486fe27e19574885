* dac_f2k_iq stand-in
.subckt dac_f2k_iq VDD VSS IREF D4 D3 D2 D1 D0 OUT
Rref IREF VSS 1e6
Rout OUT VSS 1e6
.ends
