comparator decision time at 1 mV beyond each trip point

vdd vdd 0 {vdd}

* clock through 50 ohm, high at the operating point so that the top plates start at vcmc
vclk clks 0 pulse({vdd} 0 1n 200p 200p 4.8n 10n)
rclk clks clk 50
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe clockgen

* bias, ladder and precharge level as in the channel
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
xladder vdd 0 rh rm rl ibl ladder
rlv ibv 0 100k
rlc ibc 0 100k
rlo ibo 0 100k

* inputs, threshold plus search step, common mode at rm
vthp thp 0 dc 0
vthz thz 0 dc 0
vthn thn 0 dc 0
vsp sp 0 dc 0
vsz sz 0 dc 0
vsn sn 0 dc 0
bpp app 0 v = v(rm) + 0.5*(v(thp) + v(sp))
bpn apn 0 v = v(rm) - 0.5*(v(thp) + v(sp))
bzp azp 0 v = v(rm) + 0.5*(v(thz) + v(sz))
bzn azn 0 v = v(rm) - 0.5*(v(thz) + v(sz))
bnp anp 0 v = v(rm) + 0.5*(v(thn) + v(sn))
bnn ann 0 v = v(rm) - 0.5*(v(thn) + v(sn))
rpp app inpp 2.5k
rpn apn innp 2.5k
rzp azp inpz 2.5k
rzn azn innz 2.5k
rnp anp inpn 2.5k
rnn ann innn 2.5k

* comparators at +90, 0 and -90 mV
xpos vdd 0 inpp innp rh rl vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe qp qbp comparator
xzero vdd 0 inpz innz rm rm vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe qz qbz comparator
xneg vdd 0 inpn innn rl rh vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe qn qbn comparator
cqp qp 0 20f
cqbp qbp 0 20f
cqz qz 0 20f
cqbz qbz 0 20f
cqn qn 0 20f
cqbn qbn 0 20f

* regeneration nodes, differential because both fall together before they split
bdp dpos 0 v = v(xpos.outl) - v(xpos.outr)
bdz dzero 0 v = v(xzero.outl) - v(xzero.outr)
bdn dneg 0 v = v(xneg.outl) - v(xneg.outr)

.control
set num_threads=1
save v(qp) v(qbp) v(qz) v(qbz) v(qn) v(qbn) v(rh) v(rl) v(vdd) v(strobe) v(dpos) v(dzero) v(dneg)

* thresholds from the ladder
op
let thrp = v(rh) - v(rl)
let thrn = v(rl) - v(rh)
let half = v(vdd)/2
setplot const
let thrp = op1.thrp
let thrn = op1.thrn
let half = op1.half
alter vthp dc = $&thrp
alter vthn dc = $&thrn

* trip points by bisection over +/-25.6 mV, ten steps to 0.05 mV
let lop = -25.6e-3
let hip = 25.6e-3
let loz = -25.6e-3
let hiz = 25.6e-3
let lon = -25.6e-3
let hin = 25.6e-3
let bad = 0
repeat 10
  let mp = (lop + hip)/2
  let mz = (loz + hiz)/2
  let mn = (lon + hin)/2
  alter vsp dc = $&mp
  alter vsz dc = $&mz
  alter vsn dc = $&mn
  tran 20p 9n
  let last = length(time) - 1
  let qpv = v(qp)[last]
  let qzv = v(qz)[last]
  let qnv = v(qn)[last]
  setplot const
  if tran1.qpv > half
    let hip = mp
  else
    let lop = mp
  end
  if tran1.qzv > half
    let hiz = mz
  else
    let loz = mz
  end
  if tran1.qnv > half
    let hin = mn
  else
    let lon = mn
  end
  destroy tran1
end
let edge = 25.5e-3
if abs(lop + hip)/2 > edge
  let bad = 1
end
if abs(loz + hiz)/2 > edge
  let bad = 1
end
if abs(lon + hin)/2 > edge
  let bad = 1
end

* 1 mV above, then 1 mV below, each trip point
let polarity = 1
let count = 0
repeat 2
  let sp = (lop + hip)/2 + polarity*1e-3
  let sz = (loz + hiz)/2 + polarity*1e-3
  let sn = (lon + hin)/2 + polarity*1e-3
  alter vsp dc = $&sp
  alter vsz dc = $&sz
  alter vsn dc = $&sn
  tran 5p 9n
  let level = polarity*half
  let rp = -1
  let rz = -1
  let rn = -1
  if polarity > 0
    meas tran rp trig v(strobe) val=half rise=1 targ v(dpos) val=level rise=1
    meas tran rz trig v(strobe) val=half rise=1 targ v(dzero) val=level rise=1
    meas tran rn trig v(strobe) val=half rise=1 targ v(dneg) val=level rise=1
  else
    meas tran rp trig v(strobe) val=half rise=1 targ v(dpos) val=level fall=1
    meas tran rz trig v(strobe) val=half rise=1 targ v(dzero) val=level fall=1
    meas tran rn trig v(strobe) val=half rise=1 targ v(dneg) val=level fall=1
  end
  let last = length(time) - 1
  let qpv = v(qp)[last]
  let qzv = v(qz)[last]
  let qnv = v(qn)[last]
  setplot const
  if polarity > 0
    let rpp = 1e9*tran1.rp
    let rzp = 1e9*tran1.rz
    let rnp = 1e9*tran1.rn
    if tran1.qpv < half
      let bad = 1
    end
    if tran1.qzv < half
      let bad = 1
    end
    if tran1.qnv < half
      let bad = 1
    end
  else
    let rpn = 1e9*tran1.rp
    let rzn = 1e9*tran1.rz
    let rnn = 1e9*tran1.rn
    if tran1.qpv > half
      let bad = 1
    end
    if tran1.qzv > half
      let bad = 1
    end
    if tran1.qnv > half
      let bad = 1
    end
  end
  destroy tran1
  let polarity = -1
end

* a failed measure leaves -1, so print all six or none
if rpp <= 0
  let bad = 1
end
if rpn <= 0
  let bad = 1
end
if rzp <= 0
  let bad = 1
end
if rzn <= 0
  let bad = 1
end
if rnp <= 0
  let bad = 1
end
if rnn <= 0
  let bad = 1
end
if bad > 0
  echo "error: a trip point, a decision or a measure failed"
else
  echo "resolve_ns = $&rpp"
  echo "resolve_ns = $&rpn"
  echo "resolve_ns = $&rzp"
  echo "resolve_ns = $&rzn"
  echo "resolve_ns = $&rnp"
  echo "resolve_ns = $&rnn"
end
.endc
.end
