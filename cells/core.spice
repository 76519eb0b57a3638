* comparator and converter core: three comparators, the duty converter, SIGN and MAG drivers
.subckt core VDD VSS INP INN RH RM RL VCMC PH1 PH1B PH1E PH1EB PH2 PH2B STROBE IBC VCP VCN SIGN MAG

* comparators on +90, 0 and -90 mV
xpos VDD VSS INP INN RH RL VCMC PH1 PH1B PH1E PH1EB PH2 PH2B STROBE a ab comparator
xzero VDD VSS INP INN RM RM VCMC PH1 PH1B PH1E PH1EB PH2 PH2B STROBE s sb comparator
xneg VDD VSS INP INN RL RH VCMC PH1 PH1B PH1E PH1EB PH2 PH2B STROBE b bb comparator

* converter, steered by the retimed decisions
xconv VDD VSS a ab b bb VCP VCN IBC converter

* magb = nor(a, bb), mag after the inverting buffer
xmn1 magb a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 magb bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1 p1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp2 magb bb p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmag VDD VSS magb MAG core_buffer

* sign, inverted once here and once in its buffer, matching the mag path
xmn3 signb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp3 signb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsign VDD VSS signb SIGN core_buffer

* the core's own wiring of the decisions, from the drawn core's extraction (signoff extract signoff/core.toml
* core) less what the comparators' and the converter's extractions hold
ca a VSS 23f
cab ab VSS 18f
cb b VSS 26f
cbb bb VSS 27f
cs s VSS 10f
.ends core

* inverting output buffer for 20 fF plus a flip-flop input
.subckt core_buffer VDD VSS A Y
xmn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_buffer
