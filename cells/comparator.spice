.subckt comparator_nand VDD VSS A B Y
xn1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xn2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives about 13 fF of drawn wiring and the flip-flop
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives about 13 fF of drawn wiring and the flip-flop
.ends

.subckt comparator VDD VSS INP INN REFP REFN VCMC PH1 PH1B PH1E PH1EB PH2 PH2B STROBE Q QB

* sampling switches
xsipn tp PH1 INP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ helps the pmos below mid-rail
xsipp tp PH1B INP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input sits near vdd; r x cs sets the aperture delay
xsrpn tp PH2 REFP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the input switch
xsrpp tp PH2B REFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the references sit near vdd, where this half conducts; at 2 um tp was 4 mV short of its reference at the decision at ss_cold
xsinn tn PH1 INN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ helps the pmos below mid-rail
xsinp tn PH1B INN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input sits near vdd; r x cs sets the aperture delay
xsrnn tn PH2 REFN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the input switch
xsrnp tn PH2B REFN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the references sit near vdd, where this half conducts; at 2 um tp was 4 mV short of its reference at the decision at ss_cold

* sampling capacitors, comparator side on the top plate
xcsp xp tp sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ 169 fF, about the input gate's 155 fF
xcsn xn tn sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* precharge to vcmc, sample taken on the fall of ph1e
* the pmos half keeps the switch on at 1.62 V and -40 C, where vcmc sits near 1.0 V
xrsp xp PH1E VCMC VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low r: the tracking current through it skews the sample
xrpp xp PH1EB VCMC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low-vt, on with 1.0 V of source-gate
xrsn xn PH1E VCMC VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low r: the tracking current through it skews the sample
xrpn xn PH1EB VCMC VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low-vt, on with 1.0 V of source-gate

* lewis-gray comparator
* the clock switches sit below the latch nmos, where their source is low and their vt mismatch
* barely moves the trip point; above the latch they set the offset
* the latch pmos are low-vt because vtn + |vtp| of the standard devices exceeds 1.62 V at -40 C and the
* cross-coupled pair then stalls near mid-rail
xinl sl xp VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 18 um2, gate near cs for the least input-referred offset
xinr sr xn VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 18 um2, gate near cs for the least input-referred offset
xckl dl STROBE sl VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short, light load on strobe
xckr dr STROBE sr VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ short, light load on strobe
xlnl outl outr dl VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 um2; its share of the offset is small beside the input pair
xlnr outr outl dr VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 um2; its share of the offset is small beside the input pair
xlpl outl outr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vt, 20 um2 for offset
xlpr outr outl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vt, 20 um2 for offset
xprl outl STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ recharges about 0.3 pF well within the reset
xprr outr STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ recharges about 0.3 pF well within the reset
* the loser's residue would otherwise bias the next decision by tens of mV
xeq outl STROBE outr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equalizes the pair during reset

* equal loads on both regeneration nodes
xbl1n bl1 outl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, state-independent load
xbl1p bl1 outl VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbr1n br1 outr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, state-independent load
xbr1p br1 outr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbl2n setl bl1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the sr latch
xbl2p setl bl1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xbr2n setr br1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the sr latch
xbr2p setr br1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sr latch, set when outr falls
xlatq VDD VSS setr qlb ql comparator_nand
xlatb VDD VSS setl ql qlb comparator_nand

* retiming on the fall of ph2
xflq VDD VSS ql PH2 PH2B Q comparator_flop
xflb VDD VSS qlb PH2 PH2B QB comparator_flop

* no wire estimates: the comparator is drawn (layout/core.py), and the benches simulate its extraction
.ends
