* two-bit if digitizer channel with resistor-ratio duty-cycle agc
.subckt channel VDD VSS INP INN CLK IBIAS SIGN MAG VREG
xslice VDD VSS INP INN CLK IBIAS rh rm rl ibl SIGN MAG VREG slice
xladder VDD VSS rh rm rl ibl ladder
.ends channel
