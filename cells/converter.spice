* duty-cycle converter: current-steering OR of A and BB into R1, NOR into R2
.subckt converter VDD VSS A AB B BB VCP VCN IBC

* shared common-mode resistor, 8 units of 4.1 kohm, 0.22 V at 6.6 uA
xrc1 VDD x1 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc2 x1 x2 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc3 x2 x3 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc4 x3 x4 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc5 x4 x5 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc6 x5 x6 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc7 x6 x7 VSS sky130_fd_pr__res_high_po w=2 l=24
xrc8 x7 cm VSS sky130_fd_pr__res_high_po w=2 l=24

* R1, 12 units to VCP, current while MAG is high
xr1a cm p1 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1b p1 p2 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1c p2 p3 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1d p3 p4 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1e p4 p5 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1f p5 p6 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1g p6 p7 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1h p7 p8 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1i p8 p9 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1j p9 p10 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1k p10 p11 VSS sky130_fd_pr__res_high_po w=2 l=24
xr1l p11 VCP VSS sky130_fd_pr__res_high_po w=2 l=24

* R2, 7 units to VCN, null at 7/19 = 36.84 %
xr2a cm n1 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2b n1 n2 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2c n2 n3 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2d n3 n4 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2e n4 n5 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2f n5 n6 VSS sky130_fd_pr__res_high_po w=2 l=24
xr2g n6 VCN VSS sky130_fd_pr__res_high_po w=2 l=24

* rc load, pole near 0.8 MHz with R1 + R2 = 78 kohm
xcd VCP VCN sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn VCN VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* or side: A or BB steers the tail into R1
xma VCP A s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb VCP BB s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nor side: AB and B in series, double width to match the or side
xmc VCN AB m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd m B s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self-cascoded tail, all gates on IBC, 6.6 uA from the 5 uA bias input
* lower devices run in triode, so the tail needs only about 0.25 V
xmdi IBC IBC q VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdr q IBC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtc s IBC t VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt t IBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.333 l=6 ad=0.39 as=0.39 pd=3.25 ps=3.25
.ends converter
