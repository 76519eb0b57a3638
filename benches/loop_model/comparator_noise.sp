sign comparator noise at the start of its decision, and the sampler's charge gain

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias
xladder vdd 0 rh rm rl ibl ladder
rlv ibv 0 100k
rlc ibc 0 100k
rlo ibo 0 100k

* compare phase with the precharge switches still on, strobe high: the latch rests at its balance point
* and its small-signal gain from the input pair's gates is that of the start of a decision
vhi hi 0 {vdd}
xc vdd 0 inp inn refp refn vcmc 0 hi hi 0 hi 0 hi q qb comparator
vin vin 0 dc 0 ac 1
bp refp_s 0 v = v(rm) + 0.5*v(vin)
bn refn 0 v = v(rm) - 0.5*v(vin)
vplate refp_s refp 0
rip inp rm 2.5k
rin inn rm 2.5k
cq q 0 20f
cqb qb 0 20f

* poly resistor and nfet on their own, to show that the kit's devices make noise
itr 0 nr dc 10u ac 1
xtr nr 0 0 sky130_fd_pr__res_high_po w=2 l=24
vgm gm 0 dc 0.7 ac 1
vdm dm 0 {vdd}
rdm dm dmo 1k
xtm dmo gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the op starts the regeneration nodes together, so that it settles on the balance point
.nodeset v(xc.outl)=0.9 v(xc.outr)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let balance_mv = (v(xc.outl) - v(xc.outr))*1e3
let outl_v = v(xc.outl)
let tr_r = v(nr)/10e-6
let span_mv = (v(rh) - v(rl))*1e3
setplot const
let balance_mv = op1.balance_mv
let outl_v = op1.outl_v
let tr_r = op1.tr_r
let span_mv = op1.span_mv
echo "span_mv = $&span_mv"
echo "balance_mv = $&balance_mv"
echo "outl_v = $&outl_v"

* latch gain from the gates at 1 MHz, sampling capacitance from the reference's current at 100 MHz,
* and the sampler's charge gain at 50 GHz, where the precharge switch no longer shunts the gate
ac lin 1 1e6 1e6
let gate = v(xc.xp) - v(xc.xn)
let gate_gain = mag((v(xc.outl) - v(xc.outr))/gate)
set gate_gain = "$&gate_gain"
ac lin 1 100e6 100e6
let cs = mag(i(vplate))/(2*pi*100e6*0.5)*1e15
set cs = "$&cs"
setplot const
let gate_gain = $gate_gain
echo "sampling_cap_ff = $cs"
ac lin 1 50e9 50e9
let sampler = mag((v(xc.xp) - v(xc.xn))/(v(xc.tp) - v(xc.tn)))
let sampler_c = sampler
setplot const
let sampler_gain = ac3.sampler_c
echo "gate_gain = $&gate_gain"
echo "sampler_gain = $&sampler_gain"

* latch output noise over its own band, referred to the gates through the gain at 1 MHz
noise v(xc.outl, xc.outr) vin dec 20 1e3 1e11
set out_total = "$&onoise_total"
setplot const
let gate_noise_uv = $out_total/gate_gain*1e6
echo "gate_noise_uv = $&gate_noise_uv"

* the poly resistor's voltage noise density, and the nfet's at its gate
noise v(nr) itr lin 1 1e5 1e5
set rdensity = "$&onoise_spectrum"
setplot const
let resistor_density_nv = $rdensity*1e9
echo "resistor_ohm = $&tr_r"
echo "resistor_noise_nv = $&resistor_density_nv"
noise v(dmo) vgm lin 1 1e5 1e5
set mdensity = "$&inoise_spectrum"
setplot const
let mos_density_nv = $mdensity*1e9
echo "mos_gate_noise_nv = $&mos_density_nv"
.endc
.end
