* biquad_f2k stand-in, with the real block's ports
.subckt biquad_f2k VDD VSS IIN IBIAS IREFO IREFQ DO4 DO3 DO2 DO1 DO0 DQ4 DQ3 DQ2 DQ1 DQ0 LPU LPL BPU BPL
xsplit VDD VSS IIN IBIAS iu il splitter_f2k
xdo VDD VSS IREFO DO4 DO3 DO2 DO1 DO0 io dac_f2k_io
xdq VDD VSS IREFQ DQ4 DQ3 DQ2 DQ1 DQ0 iq dac_f2k_iq
xcore VDD VSS iu il io iq LPU LPL BPU BPL core_f2k
.ends
