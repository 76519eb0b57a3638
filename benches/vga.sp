vga gain range over the integrator's reach

.include cells/core.spice

vdd vdd 0 {vdd}
iib vdd ibias 10u
xb vdd 0 ibias ibv ibl ibc ibo vcmi vcmc bias

* integrator overdriven by 100 mv from the converter's common mode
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

* vga from a 50 ohm differential source, vreg from a source set to each end of the reach
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rs1 sp inp_c 25
rs2 sn inn_c 25
cc1 inp_c inp 1u
cc2 inn_c inn 1u
rd1 dump1 0 1g
rd2 dump2 0 1g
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
set vmax = "$&v(vreg_int)"
set tail = "$&v(xi.tail)"
alter vdiff dc = -0.1
op
set vmin = "$&v(vreg_int)"

alter vreg dc = $vmin
ac lin 1 10e6 10e6
let glo = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set glo = "$&glo"
alter vreg dc = $vmax
ac lin 1 10e6 10e6
let ghi = db((v(outp)-v(outn))/(v(inp)-v(inn)))
set ghi = "$&ghi"

let range = $ghi - $glo
echo "vreg_min = $vmin"
echo "vreg_max = $vmax"
echo "tail_v = $tail"
echo "gain_min_db = $glo"
echo "gain_max_db = $ghi"
echo "gain_range_db = $&range"
.endc
.end
