* {{ cell }}: splitter, biquad core and the two trim DACs
.subckt {{ cell }} VDD VSS IIN IBIAS IREFO IREFQ DO4 DO3 DO2 DO1 DO0 DQ4 DQ3 DQ2 DQ1 DQ0 LPU LPL BPU BPL
xsplit VDD VSS IIN IBIAS iu il {{ splitter }}
xdo VDD VSS IREFO DO4 DO3 DO2 DO1 DO0 io {{ dac_io }}
xdq VDD VSS IREFQ DQ4 DQ3 DQ2 DQ1 DQ0 iq {{ dac_iq }}
xcore VDD VSS iu il io iq LPU LPL BPU BPL {{ core }}
.ends
