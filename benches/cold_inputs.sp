input network, bias and vga from a cold supply, no clocks
.include cells/core.spice

.param ccouple = 10n
.param cold = 1
.param tone = 0
.param vcmi_ic = 0

* supply and bench current ramped from 0 in the cold run, on from the start in the probes
vdd vdd 0 pwl(0 {vdd*(1 - cold)} 10u {vdd})
ibias vdd ibias pwl(0 {10u*(1 - cold)} 10u 10u)
xb vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias

* 10 MHz tone from a balanced 50 ohm source, ac coupled
vtone emf 0 sin(0 {tone} 10meg)
ep ifp 0 emf 0 0.5
en ifn 0 emf 0 -0.5
rsp ifp sp 25
rsn ifn sn 25
ccp sp inp {ccouple}
ccn sn inn {ccouple}

* vga held at the top of its gain range. with the vga dead, mag stays low and the integrator
* pulls vreg to the supply, so vreg is tied to vdd here
rreg vdd vreg 100k
xv vdd 0 inp inn outp outn vreg ibv vcmi vga

* the core as load, clocks held in the track phase
xladder vdd 0 rh rm rl ibl ladder
xcore vdd 0 outp outn rh rm rl vcmc vdd 0 vdd 0 0 vdd 0 ibc cvp cvn sign mag core
cvcp cvp 0 10f
cvcn cvn 0 10f

* handover level of the whole-channel run, as a node for the control block
vstart start_level 0 {vcmi_start}

* charge state of the input network in the gain probes, zero in the cold run
.ic v(vcmi)={vcmi_ic} v(inp)={vcmi_ic} v(inn)={vcmi_ic}

.control
set num_threads=1

* gain probes: supply on, input network charged to each level, a -15 dBm tone (EMF 79.53 mV rms,
* the IF records' level) for 2 us, output rms over the last 1 us. the loop can lock once the
* output rms reaches the threshold rh - rl over 0.9, where 36.8 % of gaussian samples lie beyond it
alterparam cold = 0
alterparam tone = 0.11247
set lock_vcmi = -1
set previous_level = 0
set previous_margin = 1
set probes_ok = 1
set gain_top = -1
foreach level 0.3 0.35 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.65 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam vcmi_ic = $level
  reset
  save v(outp) v(outn) v(inp) v(inn) v(rh) v(rl)
  tran 0.1n 2u 0 5n
  let vd = v(outp) - v(outn)
  let vi = v(inp) - v(inn)
  let vspan = v(rh) - v(rl)
  let out_rms = -1
  let in_rms = -1
  let span = -1
  meas tran out_rms rms vd from=1u to=2u
  meas tran in_rms rms vi from=1u to=2u
  meas tran span avg vspan from=1u to=2u
  if out_rms > 0 & in_rms > 0 & span > 0
    let gain = db(out_rms/in_rms)
    let out_mv = out_rms*1e3
    let margin = out_rms - span/0.9
    echo "probe vcmi $level V: output $&out_mv mV rms, gain $&gain dB, locking level $&span V over 0.9"
    if $lock_vcmi < 0 & margin >= 0
      if $previous_margin < 0
        let crossing = $previous_level + ($level - $previous_level)*($previous_margin)/(($previous_margin) - margin)
        set lock_vcmi = "$&crossing"
      else
        set probes_ok = 0
      end
    end
    set previous_level = $level
    set previous_margin = "$&margin"
    set gain_top = "$&gain"
  else
    set probes_ok = 0
  end
  destroy all
end

* cold run: supply from 0 V, capacitors discharged, no tone
alterparam cold = 1
alterparam tone = 0
alterparam vcmi_ic = 0
reset
save v(vcmi) v(inp) v(inn) v(vdd) v(start_level)
tran 1n 8m 0 2u
let vcm = (v(inp) + v(inn))/2

let vcmi_final = -1
let vcm_final = -1
meas tran vcmi_final avg v(vcmi) from=7.9m to=8m
meas tran vcm_final avg vcm from=7.9m to=8m
let ok = $probes_ok & $lock_vcmi gt 0 & vcmi_final gt 0 & vcm_final gt 0

* time constant from the exponential part of the charge, between 50 and 90 % of the final level
let t50 = -1
let t90 = -1
let t99 = -1
let tin99 = -1
let t_lock = -1
let t_start = -1
if ok
  let level = 0.5*vcmi_final
  meas tran t50 when v(vcmi)=$&level rise=1
  let level = 0.9*vcmi_final
  meas tran t90 when v(vcmi)=$&level rise=1
  let level = 0.99*vcmi_final
  meas tran t99 when v(vcmi)=$&level rise=1
  let level = 0.99*vcm_final
  meas tran tin99 when vcm=$&level rise=1
  meas tran t_lock when v(vcmi)=$lock_vcmi rise=1
  let level = v(start_level)[0]
  meas tran t_start when v(vcmi)=$&level rise=1
  let ok = t50 gt 0 & t90 gt t50 & t99 gt t90 & tin99 gt 0 & t_lock gt 0 & t_start gt 0
end

if ok
  let tau_ms = (t90 - t50)/ln(5)*1e3
  let vcmi_settle_ms = t99*1e3
  let input_settle_ms = tin99*1e3
  let lock_ms = t_lock*1e3
  let start_ms = t_start*1e3
  echo "vcmi_final = $&vcmi_final"
  echo "input_cm_final = $&vcm_final"
  echo "tau_ms = $&tau_ms"
  echo "vcmi_settle_ms = $&vcmi_settle_ms"
  echo "input_settle_ms = $&input_settle_ms"
  echo "gain_top_db = $gain_top"
  echo "lock_vcmi = $lock_vcmi"
  echo "lock_ms = $&lock_ms"
  echo "start_ms = $&start_ms"
else
  echo "error: a measurement failed, or the probes never reached the locking level"
end
.endc
.end
