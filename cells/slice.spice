* one digitizer channel without its threshold ladder: the ladder's taps come in on RH RM RL, and IBL carries
* this slice's share of the ladder current out to it
.subckt slice VDD VSS INP INN CLK IBIAS RH RM RL IBL SIGN MAG VREG

xbias VDD VSS IBIAS ibv IBL ibc ibo vcmi vcmc bias
xvga VDD VSS INP INN outp outn VREG ibv vcmi vga
xclk VDD VSS CLK ph1 ph1b ph1e ph1eb ph2 ph2b strobe clockgen
xcore VDD VSS outp outn RH RM RL vcmc ph1 ph1b ph1e ph1eb ph2 ph2b strobe ibc vcp vcn SIGN MAG core
xint VDD VSS vcp vcn VREG ibo integrator

* estimated wire loads of the long nets between blocks
cw_outp outp VSS 25f
cw_outn outn VSS 25f
cw_rh RH VSS 20f
cw_rm RM VSS 20f
cw_rl RL VSS 20f
cw_vcmc vcmc VSS 20f
cw_vcp vcp VSS 10f
cw_vcn vcn VSS 10f
cw_vreg VREG VSS 15f
cw_ph1 ph1 VSS 20f
cw_ph1b ph1b VSS 20f
cw_ph1e ph1e VSS 20f
cw_ph1eb ph1eb VSS 20f
cw_ph2 ph2 VSS 20f
cw_ph2b ph2b VSS 20f
cw_strobe strobe VSS 20f
.ends slice
