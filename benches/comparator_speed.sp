comparator decision time at 1 mV beyond each trip point, after a full-scale decision of the other sign

.options klu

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

* inputs, a full-scale level for the first decision, then threshold plus search step, common mode at rm
* the level changes with the clock's rise at 6 ns, after the first decision and before ph1 tracks again
vthp thp 0 dc 0
vthz thz 0 dc 0
vthn thn 0 dc 0
vsp sp 0 dc 0
vsz sz 0 dc 0
vsn sn 0 dc 0
vfull full 0 dc 0
vfirst first 0 pwl(0 1 6n 1 6.2n 0)
bpp app 0 v = v(rm) + 0.5*(v(first)*v(full) + (1 - v(first))*(v(thp) + v(sp)))
bpn apn 0 v = v(rm) - 0.5*(v(first)*v(full) + (1 - v(first))*(v(thp) + v(sp)))
bzp azp 0 v = v(rm) + 0.5*(v(first)*v(full) + (1 - v(first))*(v(thz) + v(sz)))
bzn azn 0 v = v(rm) - 0.5*(v(first)*v(full) + (1 - v(first))*(v(thz) + v(sz)))
bnp anp 0 v = v(rm) + 0.5*(v(first)*v(full) + (1 - v(first))*(v(thn) + v(sn)))
bnn ann 0 v = v(rm) - 0.5*(v(first)*v(full) + (1 - v(first))*(v(thn) + v(sn)))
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
* the decision time runs from the probe's strobe edge to outl - outr reaching vdd/2
bdp dpos 0 v = v(xpos.outl) - v(xpos.outr)
bdz dzero 0 v = v(xzero.outl) - v(xzero.outr)
bdn dneg 0 v = v(xneg.outl) - v(xneg.outr)

.control
set num_threads=1
save v(xpos.ql) v(xpos.qlb) v(xzero.ql) v(xzero.qlb) v(xneg.ql) v(xneg.qlb) v(rh) v(rl) v(vdd) v(strobe) v(dpos) v(dzero) v(dneg)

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
let bad = 0

* trip points after a -200 mV decision, then after a +200 mV decision, each decision read on the
* comparators' sr latches, which hold it from about 1.5 ns after the strobe
* bisection over +/-12.8 mV, eight steps to 0.1 mV
let full = -0.2
repeat 2
  alter vfull dc = $&full
  let lop = -12.8e-3
  let hip = 12.8e-3
  let loz = -12.8e-3
  let hiz = 12.8e-3
  let lon = -12.8e-3
  let hin = 12.8e-3
  repeat 8
    let mp = (lop + hip)/2
    let mz = (loz + hiz)/2
    let mn = (lon + hin)/2
    alter vsp dc = $&mp
    alter vsz dc = $&mz
    alter vsn dc = $&mn
    tran 20p 17n
    let tstrobe = -1
    let fp = half
    let fz = half
    let fn = half
    meas tran tstrobe when v(strobe)=half rise=2
    if tstrobe > 0
      meas tran fp find v(xpos.ql) at=$&tstrobe
      meas tran fz find v(xzero.ql) at=$&tstrobe
      meas tran fn find v(xneg.ql) at=$&tstrobe
    end
    let last = length(time) - 1
    let qpv = v(xpos.ql)[last]
    let qzv = v(xzero.ql)[last]
    let qnv = v(xneg.ql)[last]
    setplot const
    if full*(tran1.fp - half) <= 0
      let bad = 1
    end
    if full*(tran1.fz - half) <= 0
      let bad = 1
    end
    if full*(tran1.fn - half) <= 0
      let bad = 1
    end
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
  let edge = 12.7e-3
  if abs(lop + hip)/2 > edge
    let bad = 1
  end
  if abs(loz + hiz)/2 > edge
    let bad = 1
  end
  if abs(lon + hin)/2 > edge
    let bad = 1
  end
  if full < 0
    let lowp = (lop + hip)/2
    let lowz = (loz + hiz)/2
    let lown = (lon + hin)/2
  else
    let highp = (lop + hip)/2
    let highz = (loz + hiz)/2
    let highn = (lon + hin)/2
  end
  let full = 0.2
end

* trip point shift toward the previous decision
let memp = 1e3*(lowp - highp)
let memz = 1e3*(lowz - highz)
let memn = 1e3*(lown - highn)

* 1 mV above the trip points after -200 mV, then 1 mV below those after +200 mV
let polarity = 1
repeat 2
  if polarity > 0
    let sp = lowp + 1e-3
    let sz = lowz + 1e-3
    let sn = lown + 1e-3
  else
    let sp = highp - 1e-3
    let sz = highz - 1e-3
    let sn = highn - 1e-3
  end
  let full = -0.2*polarity
  alter vsp dc = $&sp
  alter vsz dc = $&sz
  alter vsn dc = $&sn
  alter vfull dc = $&full
  tran 5p 17n
  let level = polarity*half
  let rp = -1
  let rz = -1
  let rn = -1
  let tstrobe = -1
  let fp = half
  let fz = half
  let fn = half
  meas tran tstrobe when v(strobe)=half rise=2
  if tstrobe > 0
    meas tran fp find v(xpos.ql) at=$&tstrobe
    meas tran fz find v(xzero.ql) at=$&tstrobe
    meas tran fn find v(xneg.ql) at=$&tstrobe
  end
  if polarity > 0
    meas tran rp trig v(strobe) val=half rise=2 targ v(dpos) val=level rise=1
    meas tran rz trig v(strobe) val=half rise=2 targ v(dzero) val=level rise=1
    meas tran rn trig v(strobe) val=half rise=2 targ v(dneg) val=level rise=1
  else
    meas tran rp trig v(strobe) val=half rise=2 targ v(dpos) val=level fall=1
    meas tran rz trig v(strobe) val=half rise=2 targ v(dzero) val=level fall=1
    meas tran rn trig v(strobe) val=half rise=2 targ v(dneg) val=level fall=1
  end
  let last = length(time) - 1
  let qpv = v(xpos.ql)[last]
  let qzv = v(xzero.ql)[last]
  let qnv = v(xneg.ql)[last]
  setplot const
  if full*(tran1.fp - half) <= 0
    let bad = 1
  end
  if full*(tran1.fz - half) <= 0
    let bad = 1
  end
  if full*(tran1.fn - half) <= 0
    let bad = 1
  end
  if polarity*(tran1.qpv - half) <= 0
    let bad = 1
  end
  if polarity*(tran1.qzv - half) <= 0
    let bad = 1
  end
  if polarity*(tran1.qnv - half) <= 0
    let bad = 1
  end
  if polarity > 0
    let rpp = 1e9*tran1.rp
    let rzp = 1e9*tran1.rz
    let rnp = 1e9*tran1.rn
  else
    let rpn = 1e9*tran1.rp
    let rzn = 1e9*tran1.rz
    let rnn = 1e9*tran1.rn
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
  echo "memory_mv = $&memp"
  echo "memory_mv = $&memz"
  echo "memory_mv = $&memn"
end
.endc
.end
