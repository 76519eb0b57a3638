core decisions: eight samples through the three comparators to SIGN and MAG
.include cells/bias.spice
.include cells/ladder.spice
.include cells/clockgen.spice
.include cells/integrator.spice

.options klu

vdd vdd 0 {vdd}

* clock from a 50 ohm source with 200 ps edges, rising at 1 ns
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe clockgen

* bias, ladder and precharge level as in the channel
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
xladder vdd 0 rh rm rl ibl ladder
rlv ibv 0 100k

* differential input about rm, changed while the clock is low, at least 40 mV from every threshold
* sample k is held from 7 + 10 (k - 2) ns to 7 + 10 (k - 1) ns and taken in the k-th clock high
vd vdi 0 pwl(0 0.2 7.0n 0.2 7.2n -0.04 17.0n -0.04 17.2n 0.14 27.0n 0.14 27.2n -0.2 37.0n -0.2 37.2n 0.04
+ 47.0n 0.04 47.2n -0.14 57.0n -0.14 57.2n 0.2 67.0n 0.2 67.2n -0.15 77.0n -0.15 77.2n 0.15)
rvd vdi 0 1meg
bip aip 0 v = v(rm) + 0.5*v(vdi)
bin ain 0 v = v(rm) - 0.5*v(vdi)
rip aip inp 1k
rin ain inn 1k

xcore vdd 0 inp inn rh rm rl vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe ibc vcp vcn sign mag core

* outputs loaded by 20 fF and a flip-flop input, converter by the integrator
cmag mag 0 20f
csign sign 0 20f
xlmn lm mag 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlmp lm mag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlsn ls sign 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlsp ls sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xint vdd 0 vcp vcn vreg ibo integrator
vreg_hold vreg_h 0 0.9
rreg vreg vreg_h 1k

.control
set num_threads=1
save v(ph2) v(mag) v(sign) v(vdd)
tran 1n 92n

* decision k is retimed at the (k+1)-th fall of ph2 and read 5 ns later, half way through its hold
let half = v(vdd)[0]/2
let vdiff = vector(8)
let vdiff[0] = 0.2
let vdiff[1] = -0.04
let vdiff[2] = 0.14
let vdiff[3] = -0.2
let vdiff[4] = 0.04
let vdiff[5] = -0.14
let vdiff[6] = 0.2
let vdiff[7] = -0.15
let errors = 0
let bad = 0
let k = 0
repeat 8
  let fall = k + 2
  let tfall = -1
  meas tran tfall when v(ph2)=half fall=$&fall
  let expected = 10e-9*(k + 1) + 1e-9
  if tfall lt expected | tfall gt expected + 3e-9
    let bad = 1
  end
  let tread = tfall + 5e-9
  let magv = -9
  let signv = -9
  meas tran magv find v(mag) at=$&tread
  meas tran signv find v(sign) at=$&tread
  if magv < -1 | signv < -1
    let bad = 1
  end
  let wantmag = abs(vdiff[k]) gt 0.09
  let wantsign = vdiff[k] gt 0
  if (magv gt half) ne wantmag
    let errors = errors + 1
  end
  if (signv gt half) ne wantsign
    let errors = errors + 1
  end
  let k = k + 1
end

if bad > 0
  echo "error: a fall of ph2 or an output level was not found"
else
  echo "errors = $&errors"
end
.endc
.end
