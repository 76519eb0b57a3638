channel from a supply ramp, vreg held above the band by the integrating capacitor
.include cells/core.spice
.include cells/slice.spice
.include cells/channel.spice
.include tests/cases/if_m15dbm_b.sp

.param vpre = 1.4

* device bypass for run time; the converter and quantizer benches run without it,
* because it moves the null by half a point
.options bypass=1
.options klu

* supply interruption: a dip to 1.0 V for 0.5 us and a 1 us ramp back. a dip to 0 V forward-biases
* the integrator's output pmos drain and leaves vreg near 0.8 V, below the band, the channel bench's case
vdd vdd 0 dc {vdd} pwl(0 {vdd} 0.1u {vdd} 0.2u 1.0 0.7u 1.0 1.7u {vdd})
ibias vdd ibias 10u

* clock from a 50 ohm source, 200 ps edges
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50

* if from a balanced 50 ohm source, ac coupled
xif emf0 0 if_m15dbm_b
vac emf emf0 dc 0 ac 1
ep ifp 0 emf 0 0.5
en ifn 0 emf 0 -0.5
rsp ifp sp 25
rsn ifn sn 25
ccp sp inp 10n
ccn sn inn 10n

cmag mag 0 22f
csign sign 0 22f

xdut vdd 0 inp inn clk ibias sign mag vreg channel

* vreg forced only for the gain search
rforce vreg vforce 1
vforce vforce 0 dc 1.2
.ic v(vreg)={vpre}

.control
set num_threads=1

* vreg for 21 dB of vga gain: the dip pulls it down by about 0.16 V, and the duty after the
* ramp must still lie well above the band
set lo = 0.3
set hi = 1.95
repeat 14
  let mid = ($lo + $hi)/2
  set x = $&mid
  alter vforce dc = $x
  ac lin 1 10meg 10meg
  let g = db((v(xdut.xslice.outp)-v(xdut.xslice.outn))/(v(inp)-v(inn)))
  if g > 21
    set hi = $x
  else
    set lo = $x
  end
  destroy all
end

* a search that missed its gain would start the loop from an unknown duty, so the run stops
alter vforce dc = $x
ac lin 1 10meg 10meg
let gain_error = abs(db((v(xdut.xslice.outp)-v(xdut.xslice.outn))/(v(inp)-v(inn))) - 21)
set gain_ok = 1
if gain_error > 0.5
  echo "error: the gain search ended $&gain_error dB from 21 dB"
  set gain_ok = 0
end
destroy all

if $gain_ok
alterparam vpre = $x
reset
alter rforce 1e15

save v(mag) v(xdut.xslice.ph1e) v(vreg) v(vdd) i(vdd)
tran 1n 16u
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(xdut.xslice.ph1e) v(mag) v(vreg)

let vreg_ramp = -1
let vreg_end = -1
meas tran vreg_ramp find v(vreg) at=1.7u
meas tran vreg_end find v(vreg) at=16u
if vreg_ramp >= 0 & vreg_end >= 0
  echo "vreg_preset = $x"
  echo "vreg_after_ramp = $&vreg_ramp"
  echo "vreg_end = $&vreg_end"
else
  echo "error: a measurement failed"
end
end
.endc
.end
