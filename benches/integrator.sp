integrator offset, transconductance and output limit

vdd vdd 0 {vdd}
iib vdd ibias 10u
xb vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
rlv ibv 0 100k
rll ibl 0 100k
rlc ibc 0 100k

* converter outputs at about vdd - 0.35 v through their load resistance
vcm cm 0 {vdd-0.35}
vdiff vdiff 0 0
ep vcp_s cm vdiff 0 0.5
en vcn_s cm vdiff 0 -0.5
rp vcp_s vcp 40k
rn vcn_s vcn 40k
cp vcp 0 2p
cn vcn 0 2p

* output held at mid-supply
vreg vreg 0 {vdd/2}
x1 vdd 0 vcp vcn vreg ibo integrator

.control
set num_threads=1

* offset and gm near zero
dc vdiff -0.02 0.02 0.0002
let iout = i(vreg)
let offs = 1e30
let ip = 1e30
let im = 1e30
meas dc offs when iout=0
meas dc ip find iout at=0.005
meas dc im find iout at=-0.005
let gm = (ip - im)/0.01
let bad = offs gt 1e29 | ip gt 1e29 | im gt 1e29
set bad_a = "$&bad"
set offs = "$&offs"
set gm = "$&gm"

* output current limit and linear range
dc vdiff -0.4 0.4 0.005
let iout = i(vreg)
let isrc = 1e30
let isnk = 1e30
let i150 = 1e30
meas dc isrc find iout at=0.4
meas dc isnk find iout at=-0.4
meas dc i150 find iout at=0.15
let bad = isrc gt 1e29 | isnk gt 1e29 | i150 gt 1e29
set bad_b = "$&bad"
let ilimit = min(abs(isrc), abs(isnk))
set ilimit = "$&ilimit"
set i150 = "$&i150"

* tail node and gain with the offset applied
alter vdiff dc = $offs
op
set tail = "$&v(x1.tail)"
dc vreg 0.4 1.2 0.01
let gout = abs(deriv(i(vreg)))
let gmax = vecmax(gout)
set gmax = "$&gmax"

if $bad_a = 0 & $bad_b = 0
  let offset_mv = $offs*1e3
  let gm_us = $gm*1e6
  let iout_max_ua = $ilimit*1e6
  let lin150 = $i150/($gm*0.15)
  let gain_db = db($gm/$gmax)
  echo "offset_mv = $&offset_mv"
  echo "gm_us = $&gm_us"
  echo "tail_v = $tail"
  echo "iout_max_ua = $&iout_max_ua"
  echo "linearity_150mv = $&lin150"
  echo "gain_db = $&gain_db"
else
  echo "error: a measurement failed"
end
.endc
.end
