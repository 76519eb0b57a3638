channel supply current by block at lock, -15 dBm
.include cells/core.spice
.include build/power/channel_blocks.spice
.include tests/cases/if_m15dbm_a.sp

* vreg_end of the channel run at tt, so the loop starts at lock
.param vpre = 1.307

.options bypass=1

vdd vdd 0 {vdd}
vibias vdd ibias_src 0
ibias ibias_src ibias 10u

vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50

xif emf0 0 if_m15dbm_a
ep ifp 0 emf0 0 0.5
en ifn 0 emf0 0 -0.5
rsp ifp sp 25
rsn ifn sn 25
ccp sp inp 10n
ccn sn inn 10n

cmag mag 0 22f
csign sign 0 22f

xdut vdd 0 inp inn clk ibias sign mag vreg channel_blocks
.ic v(vreg)={vpre}

.control
set num_threads=1
save v(vdd) i(vdd) i(vibias) i(v.xdut.xslice.vbias) i(v.xdut.xslice.vvga) i(v.xdut.vladder) i(v.xdut.xslice.vclk) i(v.xdut.xslice.vcore)
+ i(v.xdut.xslice.vint) v(vreg)
tran 1n 3u

* averages over 200 samples once the supply's first edges have passed
let vdd_v = -1
meas tran vdd_v avg v(vdd) from=1u to=3u
let total = 1
let bench = 1
let bias = -1
let vga = -1
let ladder = -1
let clockgen = -1
let core = -1
let integrator = -1
meas tran total avg i(vdd) from=1u to=3u
meas tran bench avg i(vibias) from=1u to=3u
meas tran bias avg i(v.xdut.xslice.vbias) from=1u to=3u
meas tran vga avg i(v.xdut.xslice.vvga) from=1u to=3u
meas tran ladder avg i(v.xdut.vladder) from=1u to=3u
meas tran clockgen avg i(v.xdut.xslice.vclk) from=1u to=3u
meas tran core avg i(v.xdut.xslice.vcore) from=1u to=3u
meas tran integrator avg i(v.xdut.xslice.vint) from=1u to=3u
let vreg_end = -1
meas tran vreg_end find v(vreg) at=3u

if total < 0 & bench > 0 & bias > 0 & vga > 0 & ladder > 0 & clockgen > 0 & core > 0 & integrator > 0 & vdd_v > 0
  let power_mw = -total*vdd_v*1e3
  let bench_mw = bench*vdd_v*1e3
  let bias_mw = bias*vdd_v*1e3
  let vga_mw = vga*vdd_v*1e3
  let ladder_mw = ladder*vdd_v*1e3
  let clockgen_mw = clockgen*vdd_v*1e3
  let core_mw = core*vdd_v*1e3
  let integrator_mw = integrator*vdd_v*1e3
  let sum_mw = bench_mw + bias_mw + vga_mw + ladder_mw + clockgen_mw + core_mw + integrator_mw
  echo "power_mw = $&power_mw"
  echo "sum_mw = $&sum_mw"
  echo "bench_current_mw = $&bench_mw"
  echo "bias_mw = $&bias_mw"
  echo "vga_mw = $&vga_mw"
  echo "ladder_mw = $&ladder_mw"
  echo "clockgen_mw = $&clockgen_mw"
  echo "core_mw = $&core_mw"
  echo "integrator_mw = $&integrator_mw"
  echo "vreg_end = $&vreg_end"
else
  echo "error: a supply current measurement failed"
end
.endc
.end
