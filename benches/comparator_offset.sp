comparator trip points against the ladder thresholds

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

.control
set num_threads=1
save v(qp) v(qbp) v(qz) v(qbz) v(qn) v(qbn) v(rh) v(rl) v(vdd)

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

* bisection over +/-25.6 mV, nine steps to 0.1 mV, one sample a run
let lop = -25.6e-3
let hip = 25.6e-3
let loz = -25.6e-3
let hiz = 25.6e-3
let lon = -25.6e-3
let hin = 25.6e-3
let bad = 0
let step = 0
let undecided = 0
repeat 9
  let step = step + 1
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
  let dp = abs(v(qp)[last] - v(qbp)[last])
  let dz = abs(v(qz)[last] - v(qbz)[last])
  let dn = abs(v(qn)[last] - v(qbn)[last])
  setplot const
  let split = (tran1.dp gt half) + (tran1.dz gt half) + (tran1.dn gt half)
  if split < 3
    if step < 5
      let bad = 1
    else
      let undecided = undecided + 3 - split
    end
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

* equal q and qb within 1 mV of a trip point is a metastable decision, which takes either branch
* an edge of the range means the trip point lies outside it
let offp = 1e3*(lop + hip)/2
let offz = 1e3*(loz + hiz)/2
let offn = 1e3*(lon + hin)/2
let edge = 25.5
echo "undecided_steps = $&undecided"
if bad > 0
  echo "error: q and qb are not complementary"
else
  if abs(offp) < edge
    echo "offset_pos_mv = $&offp"
  end
  if abs(offz) < edge
    echo "offset_zero_mv = $&offz"
  end
  if abs(offn) < edge
    echo "offset_neg_mv = $&offn"
  end
end
.endc
.end
