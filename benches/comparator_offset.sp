comparator trip points against the ladder thresholds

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
vfullp fullp 0 dc 0
vfullz fullz 0 dc 0
vfulln fulln 0 dc 0
vfirst first 0 pwl(0 1 6n 1 6.2n 0)
bpp app 0 v = v(rm) + 0.5*(v(first)*v(fullp) + (1 - v(first))*(v(thp) + v(sp)))
bpn apn 0 v = v(rm) - 0.5*(v(first)*v(fullp) + (1 - v(first))*(v(thp) + v(sp)))
bzp azp 0 v = v(rm) + 0.5*(v(first)*v(fullz) + (1 - v(first))*(v(thz) + v(sz)))
bzn azn 0 v = v(rm) - 0.5*(v(first)*v(fullz) + (1 - v(first))*(v(thz) + v(sz)))
bnp anp 0 v = v(rm) + 0.5*(v(first)*v(fulln) + (1 - v(first))*(v(thn) + v(sn)))
bnn ann 0 v = v(rm) - 0.5*(v(first)*v(fulln) + (1 - v(first))*(v(thn) + v(sn)))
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
save v(xpos.ql) v(xpos.qlb) v(xzero.ql) v(xzero.qlb) v(xneg.ql) v(xneg.qlb) v(rh) v(rl) v(vdd) v(strobe)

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

* each trip point is searched twice, after a low decision over +/-25.6 mV in seven steps to 0.4 mV, then after a
* high decision over +/-3.2 mV about the first in four steps. the offset is the mean of the two and the memory
* their difference. probes that always follow a decision of the other sign would read the trip point nearer the
* threshold, by half the memory, and place every comparator whose offset lies within it at the threshold
* the window sits 0.025 mV high so that no probe falls on a nominal trip point (0 mV for the sign comparator)
* an undecided probe is decided again 0.025 mV higher and that decision is kept, because the sr latch's
* outputs stay equal only within microvolts of the trip point, where either branch is right
* each decision is read on the comparators' sr latches, which hold it from about 1.5 ns after the strobe;
* the retimed outputs follow only after the next fall of ph2, which would need 3 ns more of each run
* the 20 ps step limit is needed, because 100 ps moved the trip point of one mismatch sample by 4 to 5 mV
let lop = -25.575e-3
let hip = 25.625e-3
let loz = -25.575e-3
let hiz = 25.625e-3
let lon = -25.575e-3
let hin = 25.625e-3
let full = -0.2
let bad = 0
let wrong = 0
let undecided = 0
let step = 0
repeat 11
  if step = 7
    let lowp = (lop + hip)/2
    let lowz = (loz + hiz)/2
    let lown = (lon + hin)/2
    let lop = lowp - 3.2e-3
    let hip = lowp + 3.2e-3
    let loz = lowz - 3.2e-3
    let hiz = lowz + 3.2e-3
    let lon = lown - 3.2e-3
    let hin = lown + 3.2e-3
    let full = 0.2
  end
  let mp = (lop + hip)/2
  let mz = (loz + hiz)/2
  let mn = (lon + hin)/2
  let fullp = full
  let fullz = full
  let fulln = full
  alter vfullp dc = $&fullp
  alter vfullz dc = $&fullz
  alter vfulln dc = $&fulln

  let tryp = mp
  let tryz = mz
  let tryn = mn
  let donep = 0
  let donez = 0
  let donen = 0
  let upp = 0
  let upz = 0
  let upn = 0
  repeat 2
    if donep + donez + donen < 3
      alter vsp dc = $&tryp
      alter vsz dc = $&tryz
      alter vsn dc = $&tryn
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
      let dp = abs(v(xpos.ql)[last] - v(xpos.qlb)[last])
      let dz = abs(v(xzero.ql)[last] - v(xzero.qlb)[last])
      let dn = abs(v(xneg.ql)[last] - v(xneg.qlb)[last])
      setplot const
      if fullp*(tran1.fp - half) <= 0
        let wrong = 1
      end
      if fullz*(tran1.fz - half) <= 0
        let wrong = 1
      end
      if fulln*(tran1.fn - half) <= 0
        let wrong = 1
      end
      if donep = 0
        if tran1.dp > half
          let donep = 1
          let upp = tran1.qpv gt half
        else
          let undecided = undecided + 1
          let tryp = mp + 0.025e-3
        end
      end
      if donez = 0
        if tran1.dz > half
          let donez = 1
          let upz = tran1.qzv gt half
        else
          let undecided = undecided + 1
          let tryz = mz + 0.025e-3
        end
      end
      if donen = 0
        if tran1.dn > half
          let donen = 1
          let upn = tran1.qnv gt half
        else
          let undecided = undecided + 1
          let tryn = mn + 0.025e-3
        end
      end
      destroy tran1
    end
  end
  if donep + donez + donen < 3
    let bad = 1
  end

  if upp > 0
    let hip = mp
  else
    let lop = mp
  end
  if upz > 0
    let hiz = mz
  else
    let loz = mz
  end
  if upn > 0
    let hin = mn
  else
    let lon = mn
  end
  let step = step + 1
end
let highp = (lop + hip)/2
let highz = (loz + hiz)/2
let highn = (lon + hin)/2

* an edge of either range means the trip point lies outside it
let offp = 1e3*(lowp + highp)/2
let offz = 1e3*(lowz + highz)/2
let offn = 1e3*(lown + highn)/2
let memp = 1e3*(highp - lowp)
let memz = 1e3*(highz - lowz)
let memn = 1e3*(highn - lown)
let edge = 25.2
let reach = 2.9
echo "undecided_steps = $&undecided"
if bad > 0
  echo "error: the sr latch outputs are not complementary, also 0.025 mV away"
else
  if wrong > 0
    echo "error: a full-scale decision went the wrong way"
  else
    if abs(1e3*lowp) < edge & abs(memp) < reach
      echo "offset_pos_mv = $&offp"
      echo "memory_pos_mv = $&memp"
    else
      echo "error: the +90 mV comparator's trip point lies outside the search range"
    end
    if abs(1e3*lowz) < edge & abs(memz) < reach
      echo "offset_zero_mv = $&offz"
      echo "memory_zero_mv = $&memz"
    else
      echo "error: the sign comparator's trip point lies outside the search range"
    end
    if abs(1e3*lown) < edge & abs(memn) < reach
      echo "offset_neg_mv = $&offn"
      echo "memory_neg_mv = $&memn"
    else
      echo "error: the -90 mV comparator's trip point lies outside the search range"
    end
  end
end
.endc
.end
