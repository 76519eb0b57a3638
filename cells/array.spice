* four-channel digitizer array on one shared threshold ladder
.subckt array VDD VSS INP0 INP1 INP2 INP3 INN0 INN1 INN2 INN3 CLK IBIAS0 IBIAS1 IBIAS2 IBIAS3
+ SIGN0 SIGN1 SIGN2 SIGN3 MAG0 MAG1 MAG2 MAG3 VREG0 VREG1 VREG2 VREG3
xs0 VDD VSS INP0 INN0 CLK IBIAS0 rh0 rm0 rl0 ibl0 SIGN0 MAG0 VREG0 slice
xs1 VDD VSS INP1 INN1 CLK IBIAS1 rh1 rm1 rl1 ibl1 SIGN1 MAG1 VREG1 slice
xs2 VDD VSS INP2 INN2 CLK IBIAS2 rh2 rm2 rl2 ibl2 SIGN2 MAG2 VREG2 slice
xs3 VDD VSS INP3 INN3 CLK IBIAS3 rh3 rm3 rl3 ibl3 SIGN3 MAG3 VREG3 slice
xladder VDD VSS rh0 rh1 rh2 rh3 rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ibl0 ibl1 ibl2 ibl3 array_ladder

* clock tree to the four clock generators
cw_clk CLK VSS 120f
.ends array
