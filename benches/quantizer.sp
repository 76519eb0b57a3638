quantizer against ideal four-level quantization, vreg held
.include cells/core.spice
.include tests/cases/quantizer_probe.sp

.options klu

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
xladder vdd 0 rh rm rl ibl ladder
rlo ibo 0 100k

* clock from a 50 ohm source, 200 ps edges
vclk clks 0 pulse(0 {vdd} 1n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
xclk vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b strobe clockgen

* aperture probes then the if, from a balanced 50 ohm source, ac coupled
xif emf0 0 quantizer_probe
vac emf emf0 dc 0 ac 1
ep ifp 0 emf 0 0.5
en ifn 0 emf 0 -0.5
rsp ifp sp 25
rsn ifn sn 25
ccp sp inp 10n
ccn sn inn 10n

xvga vdd 0 inp inn outp outn vreg ibv vcmi vga
vreg vreg 0 dc 1.2
xcore vdd 0 outp outn rh rm rl vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe ibc vcp vcn sign mag core

* converter load and outputs as in the channel
cvcp vcp 0 10f
cvcn vcn 0 10f
xint vdd 0 vcp vcn vint ibo_i integrator
iint vdd ibo_i 5u
cmag mag 0 22f
csign sign 0 22f

.control
set num_threads=1

* vreg for 13 dB at 10 MHz, so that -20 dBm reaches about 100 mV rms at the comparators
set lo = 0.2
set hi = 1.95
repeat 14
  let mid = ($lo + $hi)/2
  set x = $&mid
  alter vreg dc = $x
  ac lin 1 10meg 10meg
  let g = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  if g > 13
    set hi = $x
  else
    set lo = $x
  end
  destroy all
end

* a search that missed its gain would judge too few samples near the outer thresholds, so the run stops
alter vreg dc = $x
ac lin 1 10meg 10meg
let gain_error = abs(db((v(outp)-v(outn))/(v(inp)-v(inn))) - 13)
set gain_ok = 1
if gain_error > 0.5
  echo "error: the gain search ended $&gain_error dB from 13 dB"
  set gain_ok = 0
end
destroy all

if $gain_ok
echo "vreg_held = $x"

* the sign comparator's sampled nodes give the aperture and the sampled values
save v(ph1e) v(strobe) v(outp) v(outn) v(rh) v(rl) v(xcore.xzero.xp) v(xcore.xzero.xn) v(sign) v(mag)
tran 1n 1.37u
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(ph1e) v(strobe) v(outp) v(outn) v(rh) v(rl) v(xcore.xzero.xp) v(xcore.xzero.xn) v(sign) v(mag)
end
.endc
.end
