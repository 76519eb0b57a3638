channel closed loop at -15 dBm, starting below the band
.include cells/core.spice
.include cells/slice.spice
.include cells/channel.spice
.include tests/cases/if_m15dbm_a.sp

.param vpre = 0.9

* device bypass for run time; the converter and quantizer benches run without it,
* because it moves the null by half a point
.options bypass=1
.options klu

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

* vreg forced only for the gain search, then left to the loop from its preset
rforce vreg vforce 1
vforce vforce 0 dc 0.9
.ic v(vreg)={vpre}

.control
set num_threads=1

* vreg for 2 dB of vga gain: about 10 % duty at -15 dBm, well below the band
set lo = 0.3
set hi = 1.9
repeat 14
  let mid = ($lo + $hi)/2
  set x = $&mid
  alter vforce dc = $x
  ac lin 1 10meg 10meg
  let g = db((v(xdut.xslice.outp)-v(xdut.xslice.outn))/(v(inp)-v(inn)))
  if g > 2
    set hi = $x
  else
    set lo = $x
  end
  destroy all
end

* a search that missed its gain would start the loop from an unknown duty, so the run stops
alter vforce dc = $x
ac lin 1 10meg 10meg
let gain_error = abs(db((v(xdut.xslice.outp)-v(xdut.xslice.outn))/(v(inp)-v(inn))) - 2)
set gain_ok = 1
if gain_error > 0.5
  echo "error: the gain search ended $&gain_error dB from 2 dB"
  set gain_ok = 0
end
destroy all

if $gain_ok
alterparam vpre = $x
reset
alter rforce 1e15

save v(mag) v(xdut.xslice.ph1e) v(vreg) v(vdd) i(vdd)
tran 1n 15u
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(xdut.xslice.ph1e) v(mag) v(vreg)

* power over the samples that the duty counts
let iavg = 1
let vdd_v = -1
let vreg_end = -1
meas tran iavg avg i(vdd) from=5u to=15u
meas tran vdd_v avg v(vdd) from=5u to=15u
meas tran vreg_end find v(vreg) at=15u
if iavg < 0 & vdd_v > 0 & vreg_end >= 0
  let power_mw = -iavg*vdd_v*1e3
  echo "vreg_preset = $x"
  echo "vreg_end = $&vreg_end"
  echo "power_mw = $&power_mw"
else
  echo "error: a measurement failed"
end
end
.endc
.end
