converter null from two duties bracketing the target
.include cells/core.spice
.include tests/cases/conv_stair.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
xladder vdd 0 rh rm rl ibl ladder
rlv ibv 0 100k

* clock from a 50 ohm source, 200 ps edges
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe clockgen

* staircase about the ladder's middle tap; 1 kohm lets the three sampling capacitors settle within ph1
xstair lev 0 conv_stair
ep sp 0 value = {v(rm) + 0.5*v(lev)}
en sn 0 value = {v(rm) - 0.5*v(lev)}
rsp sp inp 1k
rsn sn inn 1k

xcore vdd 0 inp inn rh rm rl vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe ibc vcp vcn sign mag core

* integrator input as the converter's load
xint vdd 0 vcp vcn vreg ibo integrator
vreg_hold vreg_h 0 0.9
rreg vreg vreg_h 1k

cmag mag 0 22f
csign sign 0 22f

.control
set num_threads=1
save v(mag) v(vcp) v(vcn) v(ph1e)
tran 1n 1.11u
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(ph1e) v(mag) v(vcp) v(vcn)
.endc
.end
