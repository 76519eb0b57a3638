array ladder taps with every slice biased and with one slice's bias current missing
.include cells/bias.spice

vdd vdd 0 {vdd}
ibias0 vdd ibias0 10u
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u
ibias3 vdd ibias3 10u
xbias0 vdd 0 ibias0 ibv0 ibl0 ibc0 ibo0 vcmi0 vcmc0 bias
xbias1 vdd 0 ibias1 ibv1 ibl1 ibc1 ibo1 vcmi1 vcmc1 bias
xbias2 vdd 0 ibias2 ibv2 ibl2 ibc2 ibo2 vcmi2 vcmc2 bias
xbias3 vdd 0 ibias3 ibv3 ibl3 ibc3 ibo3 vcmi3 vcmc3 bias
vstring vdd vdd_string 0
xladder vdd_string 0 rh0 rh1 rh2 rh3 rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ibl0 ibl1 ibl2 ibl3 array_ladder

.control
set num_threads=1
op
let span_mv = (v(rh0) - v(rl0))*1e3
let rm_drop_mv = (v(vdd) - v(rm0))*1e3
echo "span_mv = $&span_mv"
let string_ua = i(vstring)*1e6
echo "rm_below_vdd_mv = $&rm_drop_mv"
echo "string_ua = $&string_ua"
alter ibias3 dc = 0
op
let span_mv = (v(rh0) - v(rl0))*1e3
let rm_drop_mv = (v(vdd) - v(rm0))*1e3
echo "span_one_missing_mv = $&span_mv"
let string_ua = i(vstring)*1e6
echo "rm_below_vdd_one_missing_mv = $&rm_drop_mv"
echo "string_one_missing_ua = $&string_ua"
.endc
.end
