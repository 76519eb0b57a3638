* threshold ladder: res_high_po string hung from VDD, taps RH RM RL 45 mV apart
.subckt ladder VDD VSS RH RM RL IBL

* string, 1.05 kohm units of res_high_po w=2 l=5.22, 43 uA
* top section places RM at the vga output common mode, VDD - 43 uA x 6.0 kohm
xrt1 VDD t1 VSS sky130_fd_pr__res_high_po w=2 l=5.22
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=2 l=5.22
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=2 l=5.22
xrt4 t3 t4 VSS sky130_fd_pr__res_high_po w=2 l=5.22
xrt5 t4 RH VSS sky130_fd_pr__res_high_po w=2 l=3.5
xrh RH RM VSS sky130_fd_pr__res_high_po w=2 l=5.22
xrl RM RL VSS sky130_fd_pr__res_high_po w=2 l=5.22

* 9 x 5 uA sink, long l for output resistance
xmd IBL IBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 RL IBL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9

* tap decoupling to VDD, taps ride on the supply as the vga loads do
xch RH VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm RM VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl RL VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* span decoupling
* the sampling charge leaves RH and enters RL on the same edge, so a capacitor across the span holds
* rh - rl four times better for its area than capacitors to VDD
xcx RH RL sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, droop of rh - rl 1.4 to 1.9 mV during the decision
.ends ladder
