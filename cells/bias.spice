.subckt bias VDD VSS IBIAS IBV IBL IBC IBO VCMI VCMC

* bench current in
xmn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua diode, long for matching
xmn1 gp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the diode, 5 ua

* pmos reference and outputs, 5 ua each
xmp0 gp gp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for output resistance
xmpv IBV gp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the vga cm to the ladder
xmpl IBL gp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit
xmpc IBC gp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit
xmpo IBO gp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same unit
xmpm VCMC gp VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ four units, 20 ua keeps vcmc stiff

* vga input common mode
* vcmi hangs a fixed drop below vdd, so the vga's two triode devices turn on at the same
* distance below vdd as the second stage's sources, which follow vdd through the first stage's loads
xri VDD VCMI VSS sky130_fd_pr__res_high_po w=1 l=184 $ about 60 kohm, 0.6 v below vdd at 10 ua
xmi VCMI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua, same as the diode
xci VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pf

* comparator precharge level
* retune vcmc by the width of xmc
xmc VCMC VCMC VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ sets vcmc, near 1.0 v at tt, where the latch decides
xcc VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf against the precharge kicks

c_wire_vcmi VCMI VSS 5f
c_wire_vcmc VCMC VSS 10f
.ends
