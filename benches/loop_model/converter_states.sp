converter output in each steering state, and its differential impedance

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
rlv ibv 0 100k
rll ibl 0 100k

* retimed decisions held at logic levels: mag high through a (above +90 mV), then mag low
va a 0 {vdd}
vab ab 0 0
vb b 0 {vdd}
vbb bb 0 0

vconv vdd vddc 0
xconv vddc 0 a ab b bb vcp vcn ibc converter

* integrator input as the converter's load
xint vdd 0 vcp vcn vreg ibo integrator
vreg_hold vreg_h 0 0.9
rreg vreg vreg_h 1k

* floating test current from vcp into vcn, as a steering step moves the tail between R1 and R2
itest vcp vcn dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let high_a = v(vcp) - v(vcn)
let cm_high = (v(vcp) + v(vcn))/2
let tail_high = i(vconv)
let vtop = v(vdd)
ac dec 10 1e3 1e8
let z = v(vcp) - v(vcn)
wrdata converter_z_high.txt real(z) imag(z)
destroy
setplot const
let vtop = op1.vtop

* mag high through bb (below -90 mV)
alter va dc = 0
alter vab dc = $&vtop
alter vb dc = 0
alter vbb dc = $&vtop
op
let high_b = v(vcp) - v(vcn)

* mag low: ab and b steer the tail into R2
alter vb dc = $&vtop
alter vbb dc = 0
op
let low = v(vcp) - v(vcn)
let cm_low = (v(vcp) + v(vcn))/2
let tail_low = i(vconv)
ac dec 10 1e3 1e8
let z = v(vcp) - v(vcn)
wrdata converter_z_low.txt real(z) imag(z)
destroy
setplot const

let high_a_mv = op1.high_a*1e3
let high_b_mv = op2.high_b*1e3
let low_mv = op3.low*1e3
let cm_high_v = op1.cm_high
let cm_low_v = op3.cm_low
let tail_high_ua = op1.tail_high*1e6
let tail_low_ua = op3.tail_low*1e6
echo "diff_high_a_mv = $&high_a_mv"
echo "diff_high_b_mv = $&high_b_mv"
echo "diff_low_mv = $&low_mv"
echo "cm_high_v = $&cm_high_v"
echo "cm_low_v = $&cm_low_v"
echo "tail_high_ua = $&tail_high_ua"
echo "tail_low_ua = $&tail_low_ua"
.endc
.end
