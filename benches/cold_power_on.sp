channel from a cold power-on, once the input network has charged to vcmi_start
.include cells/core.spice
.include cells/slice.spice
.include cells/channel.spice
.include tests/cases/if_m15dbm_a.sp

* device bypass for run time, as in the channel bench
.options bypass=1

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* clock from a 50 ohm source, 200 ps edges
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50

* if from a balanced 50 ohm source, ac coupled
xif emf0 0 if_m15dbm_a
vac emf emf0 dc 0 ac 1
ep ifp 0 emf 0 0.5
en ifn 0 emf 0 -0.5
rsp ifp sp 25
rsn ifn sn 25
ccp sp inp 10n
ccn sn inn 10n

* outputs loaded by 20 fF plus a flip-flop input
cmag mag 0 22f
csign sign 0 22f

xdut vdd 0 inp inn clk ibias sign mag vreg channel

* state of a cold start when vcmi reaches vcmi_start, 0.7 ms after the supply at tt: the coupling
* capacitors charged to that level through the bias alone, and vreg at the supply, where the integrator
* drives it while the vga is too weak for any magnitude decision
.ic v(xdut.xslice.vcmi)={vcmi_start} v(inp)={vcmi_start} v(inn)={vcmi_start} v(vreg)={vdd}

.control
set num_threads=1

save v(mag) v(xdut.xslice.ph1e) v(vreg) v(xdut.xslice.vcmi) v(vdd) i(vdd)
tran 1n 30u
set wr_singlescale
set wr_vecnames
wrdata cold_power_on.txt v(xdut.xslice.ph1e) v(mag) v(vreg)

* vreg along the run, and vcmi at its ends
let vcmi_begin = -1
let vcmi_end = -1
let vreg_5us = -1
let vreg_10us = -1
let vreg_15us = -1
let vreg_20us = -1
let vreg_30us = -1
meas tran vcmi_begin find v(xdut.xslice.vcmi) at=0.1u
meas tran vcmi_end find v(xdut.xslice.vcmi) at=30u
meas tran vreg_5us find v(vreg) at=5u
meas tran vreg_10us find v(vreg) at=10u
meas tran vreg_15us find v(vreg) at=15u
meas tran vreg_20us find v(vreg) at=20u
meas tran vreg_30us find v(vreg) at=30u
if vcmi_begin > 0 & vcmi_end > 0 & vreg_5us >= 0 & vreg_10us >= 0 & vreg_15us >= 0 & vreg_20us >= 0 & vreg_30us >= 0
  echo "vcmi_begin = $&vcmi_begin"
  echo "vcmi_end = $&vcmi_end"
  echo "vreg_5us = $&vreg_5us"
  echo "vreg_10us = $&vreg_10us"
  echo "vreg_15us = $&vreg_15us"
  echo "vreg_20us = $&vreg_20us"
  echo "vreg_end = $&vreg_30us"
else
  echo "error: a measurement failed"
end
.endc
.end
