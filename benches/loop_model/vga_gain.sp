vga band gain against vreg over the integrator's reach, loaded by the core

.include cells/core.spice

vdd vdd 0 {vdd}
iib vdd ibias 10u
xb vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias

* integrator overdriven by 100 mv from the converter's common mode, for its reach
vcm cm 0 {vdd-0.35}
vdiff vdiff 0 0.1
ep vcp_s cm vdiff 0 0.5
en vcn_s cm vdiff 0 -0.5
rp vcp_s vcp 40k
rn vcn_s vcn 40k
cp vcp 0 2p
cn vcn 0 2p
xi vdd 0 vcp vcn vreg_int ibo integrator
xvl vdd 0 dump1 dump2 dumpo1 dumpo2 vreg_int ibv_dummy vcmi vga
ibvd vdd ibv_dummy 5u
rd1 dump1 0 1g
rd2 dump2 0 1g

* vga from a balanced 50 ohm source of 1 V emf, ac coupled
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rs1 sp inp_c 25
rs2 sn inn_c 25
cc1 inp_c inp 1u
cc2 inn_c inn 1u
vreg vreg 0 0.9
xv vdd 0 inp inn outp outn vreg ibv vcmi vga

* the core as load, clocks held in the track phase
xladder vdd 0 rh rm rl ibl ladder
vph1 ph1 0 {vdd}
vph1e ph1e 0 {vdd}
vph2b ph2b 0 {vdd}
xcore vdd 0 outp outn rh rm rl vcmc ph1 0 ph1e 0 0 ph2b 0 ibc cvp cvn sign mag core
cvcp cvp 0 10f
cvcn cvn 0 10f

.control
set num_threads=1

op
let vmax = v(vreg_int)
alter vdiff dc = -0.1
op
let vmin = v(vreg_int)
setplot const
let vmin = op2.vmin
let vmax = op1.vmax
echo "reach_low = $&vmin"
echo "reach_high = $&vmax"

* band gain from the emf: the records are flat from 2 to 40 MHz, so the mean of |h|^2 over a linear grid
* gives the output power of a unit record; the gain and phase at 10 MHz are printed beside it
let step = 0.04
let vr = vmin
while vr < vmax + step
  let vset = vr
  if vset > vmax
    let vset = vmax
  end
  alter vreg dc = $&vset
  ac lin 39 2e6 40e6
  let h2 = mag(v(outp) - v(outn))^2
  let band = 10*log10(mean(h2))
  let g10 = db(v(outp)[8] - v(outn)[8])
  let p10 = 180/pi*cph(v(outp)[8] - v(outn)[8])
  echo "table vga $&vset $&band $&g10 $&p10"
  destroy
  setplot const
  let vr = vr + step
end
.endc
.end
