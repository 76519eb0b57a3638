converter null from flip-flop patterns of two duties bracketing the target
.include cells/core.spice
.include tests/cases/conv_patterns.sp

.options klu

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
rlv ibv 0 100k
rll ibl 0 100k

* ph2 and ph2b from a 50 ohm source with 200 ps edges through two drivers as strong as the clock
* generator's, high from 7.2 to 11.8 ns as the clock generator makes them at tt. the flip-flops see no
* other phase, and the clock generator's fourteen edges a period would cost three times the run time
vclk clks 0 pulse({vdd} 0 1.6n 0.2n 0.2n 5.2n 10n)
rclk clks clk 50
xn1 clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 ph2 clkb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp2 ph2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 ph2b ph2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp3 ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reference switches of the three comparators and the two sign flip-flops on ph2 and ph2b
cph2 ph2 0 12f
cph2b ph2b 0 20f

* latch outputs from the patterns, through about the nand latch's output resistance
xpattern pa pab pb pbb conv_patterns
rpa pa da 5k
rpab pab dab 5k
rpb pb db 5k
rpbb pbb dbb 5k

* retiming flip-flops as in the outer comparators
xfa vdd 0 da ph2 ph2b a comparator_flop
xfab vdd 0 dab ph2 ph2b ab comparator_flop
xfb vdd 0 db ph2 ph2b b comparator_flop
xfbb vdd 0 dbb ph2 ph2b bb comparator_flop

* converter on its own supply branch, so that its tail current can be read
vconv vdd vddc 0
xconv vddc 0 a ab b bb vcp vcn ibc converter

* mag gate and buffer as in the core
xmn1 magb a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 magb bb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1 mp1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp2 magb bb mp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmag vdd 0 magb mag core_buffer
cmag mag 0 22f

* wiring of the decisions from the drawn core's extraction (signoff extract signoff/core.toml core), the
* comparators' output tracks included, less what the converter's own extraction holds
ca a 0 39f
cab ab 0 36f
cb b 0 42f
cbb bb 0 45f

* integrator input as the converter's load
xint vdd 0 vcp vcn vreg ibo integrator
vreg_hold vreg_h 0 0.9
rreg vreg vreg_h 1k

* load near window a's settled state at tt, 24 mV differential
* start_mv moves the starting differential, to show that the null does not follow it
.param start_mv=0
.param start_diff={start_mv}
.ic v(vcp)={vdd - 0.309 + 0.5e-3*start_diff} v(vcn)={vdd - 0.333 - 0.5e-3*start_diff}

.control
set num_threads=1
save v(ph2) v(mag) v(vcp) v(vcn) i(vconv)
* windows a and b, which place the null; the loop model runs this deck to 2.84 us for window c
tran 1n 2.09u
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(ph2) v(mag) v(vcp) v(vcn) i(vconv)
.endc
.end
