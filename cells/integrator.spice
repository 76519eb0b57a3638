* gm-c integrator: balanced ota, nmos input pair, mirrored output into a mim capacitor on VREG
.subckt integrator VDD VSS VCP VCN VREG IBO

* 3 uA tail from the 5 uA bias input
xmb IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 ua diode
xmt tail IBO VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 ua tail

* input pair in weak inversion, 160 um2 each for about 0.4 mV sigma
xm1 da VCP tail VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ vcp side
xm2 db VCN tail VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ vcn side

* pmos loads and output mirrors, low-vt so that the pair's drains sit 0.3 V or more above its sources
* their share of the offset goes as 1/l alone, and w/l of 3 keeps the output saturated to about
* 0.15 V from VDD, where the loop locks at -20 dBm and ff_hot
xmpa da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load of m1
xmpb db db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load of m2
xmpo VREG da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sources i(m1)/3 into vreg
xmpx nx db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ i(m2)/3 to the nmos mirror

* nmos mirror sinking i(m2)/3 from vreg
xmnx nx nx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for offset and output resistance
xmno VREG nx VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmnx

* integrating capacitor, 22.5 pF: with 15 pF the loop crossed over near 210 kHz at ss_cold, where the
* converter's pole and the mirrors left 57 degrees of phase margin
xc VREG VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106

c_wire_vreg VREG VSS 5f
.ends integrator
