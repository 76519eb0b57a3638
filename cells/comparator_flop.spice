.subckt comparator_flop VDD VSS D CK CKB Q
* master, open while CK is high
xm1n m1 CK D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm1p m1 CKB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm2n m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm2p m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3n m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xm3p m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4n m1 CKB m3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm4p m1 CK m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* slave, open while CK is low
xs1n s1 CKB m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs1p s1 CK m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs2n s2 s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs2p s2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n s3 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xs3p s3 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n s1 CK s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xs4p s1 CKB s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xon Q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 20 fF
xop Q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
