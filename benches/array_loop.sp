array closed loop: four slices on the shared ladder at -20, -17, -13 and -10 dBm
.include cells/core.spice
.include cells/slice.spice
.include cells/array.spice
.include tests/cases/if_m20dbm_e.sp
.include tests/cases/if_m17dbm_f.sp
.include tests/cases/if_m13dbm_g.sp
.include tests/cases/if_m10dbm_h.sp

.param vpre0 = 0.9
.param vpre1 = 0.9
.param vpre2 = 0.9
.param vpre3 = 0.9

* device bypass for run time, as in the channel bench
.options bypass=1
.options klu

vdd vdd 0 {vdd}

* clock from a 50 ohm source, 200 ps edges
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50

* each slice's if from its own balanced 50 ohm source, ac coupled, and vreg forced only for its gain search
ibias0 vdd ibias0 10u
xif0 emf0_0 0 if_m20dbm_e
vac0 emf0 emf0_0 dc 0 ac 1
ep0 ifp0 0 emf0 0 0.5
en0 ifn0 0 emf0 0 -0.5
rsp0 ifp0 sp0 25
rsn0 ifn0 sn0 25
ccp0 sp0 inp0 10n
ccn0 sn0 inn0 10n
cmag0 mag0 0 22f
csign0 sign0 0 22f
rforce0 vreg0 vforce0 1
vforce0 vforce0 0 dc 0.9
ibias1 vdd ibias1 10u
xif1 emf0_1 0 if_m17dbm_f
vac1 emf1 emf0_1 dc 0 ac 1
ep1 ifp1 0 emf1 0 0.5
en1 ifn1 0 emf1 0 -0.5
rsp1 ifp1 sp1 25
rsn1 ifn1 sn1 25
ccp1 sp1 inp1 10n
ccn1 sn1 inn1 10n
cmag1 mag1 0 22f
csign1 sign1 0 22f
rforce1 vreg1 vforce1 1
vforce1 vforce1 0 dc 0.9
ibias2 vdd ibias2 10u
xif2 emf0_2 0 if_m13dbm_g
vac2 emf2 emf0_2 dc 0 ac 1
ep2 ifp2 0 emf2 0 0.5
en2 ifn2 0 emf2 0 -0.5
rsp2 ifp2 sp2 25
rsn2 ifn2 sn2 25
ccp2 sp2 inp2 10n
ccn2 sn2 inn2 10n
cmag2 mag2 0 22f
csign2 sign2 0 22f
rforce2 vreg2 vforce2 1
vforce2 vforce2 0 dc 0.9
ibias3 vdd ibias3 10u
xif3 emf0_3 0 if_m10dbm_h
vac3 emf3 emf0_3 dc 0 ac 1
ep3 ifp3 0 emf3 0 0.5
en3 ifn3 0 emf3 0 -0.5
rsp3 ifp3 sp3 25
rsn3 ifn3 sn3 25
ccp3 sp3 inp3 10n
ccn3 sn3 inn3 10n
cmag3 mag3 0 22f
csign3 sign3 0 22f
rforce3 vreg3 vforce3 1
vforce3 vforce3 0 dc 0.9

xdut vdd 0 inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 clk ibias0 ibias1 ibias2 ibias3
+ sign0 sign1 sign2 sign3 mag0 mag1 mag2 mag3 vreg0 vreg1 vreg2 vreg3 array
.ic v(vreg0)={vpre0} v(vreg1)={vpre1} v(vreg2)={vpre2} v(vreg3)={vpre3}

.control
set num_threads=1

* starting gains: slices 0 to 2 well below the band, as the channel bench starts, and slice 3 about 6 dB above
* its lock gain. the first microsecond of slice 3's record runs low, and from 6 dB, 2.6 dB above its lock, it
* started at 40 % instead of the 50 % expected
let targets = vector(4)
let targets[0] = 2
let targets[1] = 2
let targets[2] = 1
let targets[3] = 9
set gain_ok = 1
foreach k 0 1 2 3
  let target = targets[$k]
  set lo = 0.3
  set hi = 1.9
  repeat 14
    let mid = ($lo + $hi)/2
    set x = $&mid
    alter vforce$k dc = $x
    ac lin 1 10meg 10meg
    let g = db((v(xdut.xs{$k}.outp)-v(xdut.xs{$k}.outn))/(v(inp$k)-v(inn$k)))
    if g > target
      set hi = $x
    else
      set lo = $x
    end
    destroy all
  end
  alter vforce$k dc = $x
  ac lin 1 10meg 10meg
  let gain_error = abs(db((v(xdut.xs{$k}.outp)-v(xdut.xs{$k}.outn))/(v(inp$k)-v(inn$k))) - target)
  if gain_error > 0.5
    echo "error: slice $k's gain search ended $&gain_error dB from its target"
    set gain_ok = 0
  end
  destroy all
  set vpre$k = $x
  echo "vreg_preset_$k = $x"
end

if $gain_ok
alterparam vpre0 = $vpre0
alterparam vpre1 = $vpre1
alterparam vpre2 = $vpre2
alterparam vpre3 = $vpre3
reset
alter rforce0 1e15
alter rforce1 1e15
alter rforce2 1e15
alter rforce3 1e15

save v(mag0) v(mag1) v(mag2) v(mag3) v(xdut.xs0.ph1e) v(xdut.xs1.ph1e) v(xdut.xs2.ph1e) v(xdut.xs3.ph1e) v(vreg0) v(vreg1) v(vreg2) v(vreg3) v(vdd) i(vdd)
tran 1n 15u
set wr_singlescale
set wr_vecnames
wrdata array_loop_0.txt v(xdut.xs0.ph1e) v(mag0) v(vreg0)
wrdata array_loop_1.txt v(xdut.xs1.ph1e) v(mag1) v(vreg1)
wrdata array_loop_2.txt v(xdut.xs2.ph1e) v(mag2) v(vreg2)
wrdata array_loop_3.txt v(xdut.xs3.ph1e) v(mag3) v(vreg3)

* power per channel over the samples that the duty counts, a quarter of the shared ladder in each
let iavg = 1
let vdd_v = -1
meas tran iavg avg i(vdd) from=5u to=15u
meas tran vdd_v avg v(vdd) from=5u to=15u
if iavg < 0 & vdd_v > 0
  let power_mw = -iavg*vdd_v*1e3/4
  echo "power_mw = $&power_mw"
else
  echo "error: a measurement failed"
end
let last = length(time) - 1
foreach k 0 1 2 3
  let vreg_end = v(vreg$k)[last]
  echo "vreg_end_$k = $&vreg_end"
end
end
.endc
.end
