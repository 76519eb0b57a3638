.subckt clockgen_inv VDD VSS A Y wn=0.42 wp=0.84 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clockgen_nand VDD VSS A B Y wn=0.84 wp=0.84
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clockgen_nor VDD VSS A B Y wn=0.42 wp=2
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH2 PH2B STROBE

* input buffer
xbuf1 VDD VSS CLK clkb clockgen_inv wn=0.84 wp=1.68 $ sharpens the 200 ps edge
xbuf2 VDD VSS clkb tap0 clockgen_inv wn=0.84 wp=1.68

* delay taps
xd1 VDD VSS tap0 d1 clockgen_inv wp=1.26 l=0.38 $ tap0 to tap1, 0.15 ns
xd2 VDD VSS d1 tap1 clockgen_inv wp=1.26 l=0.38
xd3 VDD VSS tap1 d3 clockgen_inv wp=1.26 l=0.2 $ tap1 to tap2, 0.15 ns
xd4 VDD VSS d3 tap2 clockgen_inv wp=1.26 l=0.2
xd5 VDD VSS tap2 d5 clockgen_inv wp=1.26 l=0.32 $ tap2 to tap3, phase gap
xd6 VDD VSS d5 tap3 clockgen_inv wp=1.26 l=0.32
xd7 VDD VSS tap3 d7 clockgen_inv wp=1.26 l=0.97 $ tap3 to tap4, strobe delay
xd8 VDD VSS d7 tap4 clockgen_inv wp=1.26 l=0.97

* early reset phase, tap0 or tap1
xg1 VDD VSS tap0 tap1 e0 clockgen_nor
xe1 VDD VSS e0 e1 clockgen_inv
xe2 VDD VSS e1 e2 clockgen_inv
xe3 VDD VSS e1 PH1EB clockgen_inv wn=4 wp=6 $ sharp edge: the sample is taken as ph1e falls
xe4 VDD VSS e2 PH1E clockgen_inv wn=4 wp=6 $ sharp edge: the sample is taken as ph1e falls

* track phase, tap2 and tap3
xg2 VDD VSS tap2 tap3 n0 clockgen_nand wn=1.68 $ fast fall, early track edge
xt1 VDD VSS n0 n1 clockgen_inv wn=0.84 wp=1.68
xt2 VDD VSS n1 n2 clockgen_inv wn=0.84 wp=1.68
xt3 VDD VSS n1 PH1B clockgen_inv wn=3 wp=6 $ drawn rails and 60 um of switch gate
xt4 VDD VSS n2 PH1 clockgen_inv wn=3 wp=6

* compare phase, neither tap2 nor tap3
xg3 VDD VSS tap2 tap3 p0 clockgen_nor wp=0.9 $ slow rise, late compare edge
xc1 VDD VSS p0 p1 clockgen_inv wn=1 wp=2
xc2 VDD VSS p1 p2 clockgen_inv wn=1 wp=2
xc3 VDD VSS p1 PH2 clockgen_inv wn=4 wp=8 $ about 0.12 pF of drawn rails and the flip-flops' clocks
xc4 VDD VSS p2 PH2B clockgen_inv wn=4 wp=8

* strobe, neither tap2 nor tap4
xg4 VDD VSS tap2 tap4 s0 clockgen_nor
xs1 VDD VSS s0 s1 clockgen_inv wn=1.5 wp=3
xs2 VDD VSS s1 STROBE clockgen_inv wn=6 wp=12 $ latch clock switches and about 60 fF of drawn rails

* wiring from the clock generator to the core, estimated; the rails inside the core are in the comparators'
* extraction
cwph1 PH1 VSS 15f
cwph1b PH1B VSS 15f
cwph1e PH1E VSS 15f
cwph1eb PH1EB VSS 15f
cwph2 PH2 VSS 15f
cwph2b PH2B VSS 15f
cwstrobe STROBE VSS 15f
.ends
