.subckt vga VDD VSS INP INN OUTP OUTN VREG IBV VCMI

* 50 ohm termination
xrtp INP VCMI sky130_fd_pr__res_generic_po w=4 l=2.08 $ 25 ohm
xrtn INN VCMI sky130_fd_pr__res_generic_po w=4 l=2.08 $ 25 ohm

* tail sinks from ibv
xmb IBV IBV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 ua unit
xmt1p s1p IBV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 units, 30 ua
xmt1n s1n IBV VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 units, 30 ua
xmt2p s2p IBV VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 units, 100 ua
xmt2n s2n IBV VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 units, 100 ua

* stage 1
xm1p d1n INP s1p VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ near weak inversion for headroom
xm1n d1p INN s1n VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ near weak inversion for headroom
xrl1p VDD d1p VSS sky130_fd_pr__res_high_po w=1 l=40 $ 13 kohm, sets stage 2 input cm
xrl1n VDD d1n VSS sky130_fd_pr__res_high_po w=1 l=40 $ 13 kohm
xrs1 s1p s1n VSS sky130_fd_pr__res_high_po w=1 l=70 $ minimum gain
xmr1 s1p VREG s1n VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gain control

* stage 2
xm2p OUTN d1p s2p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short for low vgs
xm2n OUTP d1n s2n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short for low vgs
xrl2p VDD OUTP VSS sky130_fd_pr__res_high_po w=2 l=14.3 $ 2.5 kohm, output cm
xrl2n VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l=14.3 $ 2.5 kohm
xrs2 s2p s2n VSS sky130_fd_pr__res_high_po w=1 l=16 $ minimum gain
xmr2 s2p VREG s2n VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gain control

* wire loads
c_wire_d1p d1p VSS 3f
c_wire_d1n d1n VSS 3f
c_wire_outp OUTP VSS 5f
c_wire_outn OUTN VSS 5f
c_wire_vreg VREG VSS 5f
.ends
