* splitter_f2k stand-in: the input current goes on to the upper output
.subckt splitter_f2k VDD VSS IIN IBIAS IUO ILO
Vpass IIN IUO 0
Rbias IBIAS VSS 1e6
Rlower ILO VSS 1e6
.ends
