channel from a supply ramp from 0 V, coupling capacitors and integrating capacitor discharged
.include cells/core.spice
.include cells/slice.spice
.include cells/channel.spice
.include tests/cases/if_m15dbm_a.sp

* device bypass for run time, as in the channel bench
.options bypass=1

* supply and bench current from 0 V, 10 us ramp
vdd vdd 0 pwl(0 0 10u {vdd})
ibias vdd ibias pwl(0 0 10u 10u)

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

.control
set num_threads=1

save v(mag) v(xdut.xslice.ph1e) v(vreg) v(xdut.xslice.vcmi) v(vdd) i(vdd)
tran 1n 20u
set wr_singlescale
set wr_vecnames
wrdata cold_ramp.txt v(xdut.xslice.ph1e) v(mag) v(vreg)

* vreg and vcmi along the run
let vreg_10us = -1
let vreg_15us = -1
let vreg_20us = -1
let vcmi_20us = -1
meas tran vreg_10us find v(vreg) at=10u
meas tran vreg_15us find v(vreg) at=15u
meas tran vreg_20us find v(vreg) at=20u
meas tran vcmi_20us find v(xdut.xslice.vcmi) at=20u
if vreg_10us >= 0 & vreg_15us >= 0 & vreg_20us >= 0 & vcmi_20us >= 0
  let slew = (vreg_20us - vreg_15us)/5
  echo "vreg_10us = $&vreg_10us"
  echo "vreg_15us = $&vreg_15us"
  echo "vreg_end = $&vreg_20us"
  echo "vreg_slew_v_per_us = $&slew"
  echo "vcmi_end = $&vcmi_20us"
else
  echo "error: a measurement failed"
end
.endc
.end
