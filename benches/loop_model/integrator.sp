integrator output current against input and vreg, and its small-signal response

vdd vdd 0 {vdd}
iib vdd ibias 10u
xb vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
rlv ibv 0 100k
rll ibl 0 100k
rlc ibc 0 100k

* inputs about the converter's common mode at the null, driven stiffly: the converter's own response
* already holds the integrator's input capacitance as its load
vcm cm 0 {vcm_conv}
vdiff vdiff 0 dc 0 ac 0
ep vcp cm vdiff 0 0.5
en vcn cm vdiff 0 -0.5

vreg vreg 0 dc {vdd/2} ac 0
x1 vdd 0 vcp vcn vreg ibo integrator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* i(vreg) is the current that the integrator pushes into vreg. Under the hsa compatibility mode that signoff
* sets, every point of this sweep goes through gmin stepping, so the grid is kept coarse
op
let vtop = v(vdd)
setplot const
let vtop = op1.vtop
dc vdiff -0.3 0.3 0.005 vreg 0 $&vtop 0.1
let iout = i(vreg)
wrdata integrator_dc.txt iout v(vreg)
destroy
setplot const

* transconductance into a held vreg, then the admittance of vreg with the inputs quiet, at 19 points from 50 mV
* above VSS to 50 mV below VDD, so that every lock point within the reach has a response on either side
let k = 0
let vset = 0.05
let vstep = (vtop - 0.1)/18
while k < 19
  let kk = k
  set tag = "$&kk"
  echo "table integrator_ac $&kk $&vset"
  alter vreg dc = $&vset
  alter vdiff ac = 1
  alter vreg ac = 0
  ac dec 10 1e3 1e8
  let gm = i(vreg)
  set fname = integrator_gm_{$tag}.txt
  wrdata $fname real(gm) imag(gm)
  destroy
  setplot const
  alter vdiff ac = 0
  alter vreg ac = 1
  ac dec 10 1e3 1e8
  let y = -i(vreg)
  set fname = integrator_y_{$tag}.txt
  wrdata $fname real(y) imag(y)
  destroy
  setplot const
  let k = k + 1
  let vset = vset + vstep
end
.endc
.end
