array decisions: four drawn cores on the shared ladder, one victim beside three aggressors
.include cells/bias.spice
.include cells/clockgen.spice
.include cells/integrator.spice
.include cells/core.spice
.include tests/cases/array_samples.sp

.options klu

vdd vdd 0 {vdd}

* clock from a 50 ohm source with 200 ps edges, rising at 1 ns, to the four clock generators
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
cw_clk clk 0 120f

* shared ladder
xladder vdd 0 rh0 rh1 rh2 rh3 rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ibl0 ibl1 ibl2 ibl3 array_ladder

* slices 0 to 2 aggress, slice 3 sits on the longest branch and is the victim
xclk0 vdd 0 clk ph1_0 ph1b_0 ph1e_0 ph1eb_0 ph2_0 ph2b_0 strobe_0 clockgen
ibias0 vdd ibias0 10u
xbias0 vdd 0 ibias0 ibv0 ibl0 ibc0 ibo0 vcmi0 vcmc0 bias
rlv0 ibv0 0 100k
xcore0 vdd 0 inp0 inn0 rh0 rm0 rl0 vcmc0 ph1_0 ph1b_0 ph1e_0 ph1eb_0 ph2_0 ph2b_0 strobe_0 ibc0
+ vcp0 vcn0 sign0 mag0 core
xint0 vdd 0 vcp0 vcn0 vreg0 ibo0 integrator
rreg0 vreg0 vreg_h 1k
cmag0 mag0 0 22f
csign0 sign0 0 22f
cw_rh0 rh0 0 20f
cw_rm0 rm0 0 20f
cw_rl0 rl0 0 20f

xclk1 vdd 0 clk ph1_1 ph1b_1 ph1e_1 ph1eb_1 ph2_1 ph2b_1 strobe_1 clockgen
ibias1 vdd ibias1 10u
xbias1 vdd 0 ibias1 ibv1 ibl1 ibc1 ibo1 vcmi1 vcmc1 bias
rlv1 ibv1 0 100k
xcore1 vdd 0 inp1 inn1 rh1 rm1 rl1 vcmc1 ph1_1 ph1b_1 ph1e_1 ph1eb_1 ph2_1 ph2b_1 strobe_1 ibc1
+ vcp1 vcn1 sign1 mag1 core
xint1 vdd 0 vcp1 vcn1 vreg1 ibo1 integrator
rreg1 vreg1 vreg_h 1k
cmag1 mag1 0 22f
csign1 sign1 0 22f
cw_rh1 rh1 0 20f
cw_rm1 rm1 0 20f
cw_rl1 rl1 0 20f

xclk2 vdd 0 clk ph1_2 ph1b_2 ph1e_2 ph1eb_2 ph2_2 ph2b_2 strobe_2 clockgen
ibias2 vdd ibias2 10u
xbias2 vdd 0 ibias2 ibv2 ibl2 ibc2 ibo2 vcmi2 vcmc2 bias
rlv2 ibv2 0 100k
xcore2 vdd 0 inp2 inn2 rh2 rm2 rl2 vcmc2 ph1_2 ph1b_2 ph1e_2 ph1eb_2 ph2_2 ph2b_2 strobe_2 ibc2
+ vcp2 vcn2 sign2 mag2 core
xint2 vdd 0 vcp2 vcn2 vreg2 ibo2 integrator
rreg2 vreg2 vreg_h 1k
cmag2 mag2 0 22f
csign2 sign2 0 22f
cw_rh2 rh2 0 20f
cw_rm2 rm2 0 20f
cw_rl2 rl2 0 20f

xclk3 vdd 0 clk ph1_3 ph1b_3 ph1e_3 ph1eb_3 ph2_3 ph2b_3 strobe_3 clockgen
ibias3 vdd ibias3 10u
xbias3 vdd 0 ibias3 ibv3 ibl3 ibc3 ibo3 vcmi3 vcmc3 bias
rlv3 ibv3 0 100k
xcore3 vdd 0 inp3 inn3 rh3 rm3 rl3 vcmc3 ph1_3 ph1b_3 ph1e_3 ph1eb_3 ph2_3 ph2b_3 strobe_3 ibc3
+ vcp3 vcn3 sign3 mag3 core
xint3 vdd 0 vcp3 vcn3 vreg3 ibo3 integrator
rreg3 vreg3 vreg_h 1k
cmag3 mag3 0 22f
csign3 sign3 0 22f
cw_rh3 rh3 0 20f
cw_rm3 rm3 0 20f
cw_rl3 rl3 0 20f

vreg_hold vreg_h 0 0.9

* inputs about the victim's rm at the operating point, where the vgas' output common mode sits, from 1 kohm
* the victim's span is set before its first level on the span, from its own taps during the decisions
xsamples factor offset aggressor array_samples
vspan span 0 dc 0
vcm cm 0 dc 0
bp0 ap0 0 v = v(cm) + 0.5*v(aggressor)
bn0 an0 0 v = v(cm) - 0.5*v(aggressor)
rp0 ap0 inp0 1k
rn0 an0 inn0 1k
bp1 ap1 0 v = v(cm) + 0.5*v(aggressor)
bn1 an1 0 v = v(cm) - 0.5*v(aggressor)
rp1 ap1 inp1 1k
rn1 an1 inn1 1k
bp2 ap2 0 v = v(cm) + 0.5*v(aggressor)
bn2 an2 0 v = v(cm) - 0.5*v(aggressor)
rp2 ap2 inp2 1k
rn2 an2 inn2 1k
bp3 ap3 0 v = v(cm) + 0.5*(v(factor)*v(span) + v(offset))
bn3 an3 0 v = v(cm) - 0.5*(v(factor)*v(span) + v(offset))
rp3 ap3 inp3 1k
rn3 an3 inn3 1k

.control
set num_threads=1

op
let cm0 = v(rm3)
setplot const
let cm0 = op1.cm0
alter vcm dc = $&cm0

save v(ph1e_3) v(strobe_3) v(rh3) v(rm3) v(rl3) v(rh0) v(rl0) v(rh1) v(rl1) v(rh2) v(rl2) v(sign0) v(mag0) v(sign1) v(mag1) v(sign2) v(mag2) v(sign3) v(mag3) v(vdd) v(span) v(cm)

* lead-in and the victim's zero blocks, stopped in the sample before its first level on the span
stop when time > 150n
tran 1n 330n

* span at four of the victim's strobes, two at each aggressor magnitude
let half = v(vdd)[0]/2
let span_sum = 0
let found = 0
let k = 11
repeat 4
  let ts = -1
  meas tran ts when v(strobe_3)=half rise=$&k
  if ts > 100n
    let rhk = -1
    let rlk = -1
    meas tran rhk find v(rh3) at=ts
    meas tran rlk find v(rl3) at=ts
    if rhk > 0 & rlk > 0
      let span_sum = span_sum + rhk - rlk
      let found = found + 1
    end
  end
  let k = k + 1
end

if found = 4
  let span_set = span_sum/4
  alter vspan dc = $&span_set
  delete all
  resume
  set wr_singlescale
  set wr_vecnames
  wrdata array_decisions.txt v(ph1e_3) v(strobe_3) v(rh3) v(rm3) v(rl3) v(rh0) v(rl0) v(rh1) v(rl1) v(rh2) v(rl2) v(sign0) v(mag0) v(sign1) v(mag1) v(sign2) v(mag2) v(sign3) v(mag3) v(span)
  let span_mv = span_set*1e3
  echo "span_mv = $&span_mv"
else
  echo "error: $&found of the four strobes found"
end
.endc
.end
