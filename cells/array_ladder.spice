* threshold ladder shared by the four slices of the array: one res_high_po string on the sum of the slices'
* ladder currents, and a star of rc branches, one RH RM RL triple per slice
.subckt array_ladder VDD VSS RH0 RH1 RH2 RH3 RM0 RM1 RM2 RM3 RL0 RL1 RL2 RL3 IBL0 IBL1 IBL2 IBL3

* string, four times the single ladder's current on units a quarter of its resistance
* top section places rm at the vgas' output common mode, VDD - 172 uA x 1.5 kohm
xrt1 VDD t1 VSS sky130_fd_pr__res_high_po w=8 l=5.22
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=8 l=5.22
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=8 l=5.22
xrt4 t3 t4 VSS sky130_fd_pr__res_high_po w=8 l=5.22
xrt5 t4 rh VSS sky130_fd_pr__res_high_po w=8 l=3.5
xrh rh rm VSS sky130_fd_pr__res_high_po w=8 l=5.22
xrl rm rl VSS sky130_fd_pr__res_high_po w=8 l=5.22

* one 9 x 5 uA sink a slice, so the string carries the sum of the four shares
xmd0 IBL0 IBL0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms0 rl IBL0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
xmd1 IBL1 IBL1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 rl IBL1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
xmd2 IBL2 IBL2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 rl IBL2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
xmd3 IBL3 IBL3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 rl IBL3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9

* string decoupling
xch rh VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm rm VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl rl VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcx rh rl sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* branches
* each slice's sampling charge and regeneration kicks land on its own branch capacitors, and the branch
* resistors keep them from the other slices' taps for the few nanoseconds of a decision. rh and rl carry each
* slice's mean sampling and kick current and keep 525 ohm. rm carries about 0.4 uA and takes 2.1 kohm, which cut
* its crosstalk at ff_hot from 0.43 to 0.15 mV
xbh0 rh RH0 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xbm0 rm RM0 VSS sky130_fd_pr__res_high_po w=1 l=5.22
xbl0 rl RL0 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xch0 RH0 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm0 RM0 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl0 RL0 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcx0 RH0 RL0 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

xbh1 rh RH1 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xbm1 rm RM1 VSS sky130_fd_pr__res_high_po w=1 l=5.22
xbl1 rl RL1 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xch1 RH1 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm1 RM1 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl1 RL1 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcx1 RH1 RL1 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

xbh2 rh RH2 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xbm2 rm RM2 VSS sky130_fd_pr__res_high_po w=1 l=5.22
xbl2 rl RL2 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xch2 RH2 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm2 RM2 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl2 RL2 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcx2 RH2 RL2 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

xbh3 rh RH3 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xbm3 rm RM3 VSS sky130_fd_pr__res_high_po w=1 l=5.22
xbl3 rl RL3 VSS sky130_fd_pr__res_high_po w=4 l=5.22
xch3 RH3 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcm3 RM3 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl3 RL3 VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcx3 RH3 RL3 sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* estimated wire loads of the star, the string at slice 0's end and 300 um a slice
cw_rh0 RH0 VSS 12f
cw_rm0 RM0 VSS 12f
cw_rl0 RL0 VSS 12f
cw_rh1 RH1 VSS 36f
cw_rm1 RM1 VSS 36f
cw_rl1 RL1 VSS 36f
cw_rh2 RH2 VSS 60f
cw_rm2 RM2 VSS 60f
cw_rl2 RL2 VSS 60f
cw_rh3 RH3 VSS 84f
cw_rm3 RM3 VSS 84f
cw_rl3 RL3 VSS 84f
.ends array_ladder
