* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only conv_patterns
* inputs a, ab, b, bb of the converter's retiming flip-flops, one sample a 10 ns period, changing 8.5 ns into the period with 100 ps edges, levels 0 and vdd
* the upper and lower comparators make equally many MAG toggles in every pattern
* window a: samples 2 to 102, pattern 25, high 8, toggles 10, jumps 1
* window b: samples 107 to 207, pattern 25, high 10, toggles 12, jumps 2
* window c: samples 207 to 282, pattern 25, high 10, toggles 4, jumps 2
* levels 000+000-0+000-++000--0000000+000-0+000-++000--0000000+000-0+000-++000--0000000+000-0+000-++000--000000+++++0+0000000--++-000+0-0+0-00+0000000--++-000+0-0+0-00+0000000--++-000+0-0+0-00+0000000--++-000+0-0+0-000000--++0000000+++---00000000--++0000000+++---00000000--++0000000+++---0000
.subckt conv_patterns a ab b bb
va a 0 pwl(
+ 0n 0
+ 28.5n 0
+ 28.6n {vdd}
+ 38.5n {vdd}
+ 38.6n 0
+ 88.5n 0
+ 88.6n {vdd}
+ 98.5n {vdd}
+ 98.6n 0
+ 138.5n 0
+ 138.6n {vdd}
+ 158.5n {vdd}
+ 158.6n 0
+ 278.5n 0
+ 278.6n {vdd}
+ 288.5n {vdd}
+ 288.6n 0
+ 338.5n 0
+ 338.6n {vdd}
+ 348.5n {vdd}
+ 348.6n 0
+ 388.5n 0
+ 388.6n {vdd}
+ 408.5n {vdd}
+ 408.6n 0
+ 528.5n 0
+ 528.6n {vdd}
+ 538.5n {vdd}
+ 538.6n 0
+ 588.5n 0
+ 588.6n {vdd}
+ 598.5n {vdd}
+ 598.6n 0
+ 638.5n 0
+ 638.6n {vdd}
+ 658.5n {vdd}
+ 658.6n 0
+ 778.5n 0
+ 778.6n {vdd}
+ 788.5n {vdd}
+ 788.6n 0
+ 838.5n 0
+ 838.6n {vdd}
+ 848.5n {vdd}
+ 848.6n 0
+ 888.5n 0
+ 888.6n {vdd}
+ 908.5n {vdd}
+ 908.6n 0
+ 1018.5n 0
+ 1018.6n {vdd}
+ 1068.5n {vdd}
+ 1068.6n 0
+ 1078.5n 0
+ 1078.6n {vdd}
+ 1088.5n {vdd}
+ 1088.6n 0
+ 1178.5n 0
+ 1178.6n {vdd}
+ 1198.5n {vdd}
+ 1198.6n 0
+ 1238.5n 0
+ 1238.6n {vdd}
+ 1248.5n {vdd}
+ 1248.6n 0
+ 1278.5n 0
+ 1278.6n {vdd}
+ 1288.5n {vdd}
+ 1288.6n 0
+ 1328.5n 0
+ 1328.6n {vdd}
+ 1338.5n {vdd}
+ 1338.6n 0
+ 1428.5n 0
+ 1428.6n {vdd}
+ 1448.5n {vdd}
+ 1448.6n 0
+ 1488.5n 0
+ 1488.6n {vdd}
+ 1498.5n {vdd}
+ 1498.6n 0
+ 1528.5n 0
+ 1528.6n {vdd}
+ 1538.5n {vdd}
+ 1538.6n 0
+ 1578.5n 0
+ 1578.6n {vdd}
+ 1588.5n {vdd}
+ 1588.6n 0
+ 1678.5n 0
+ 1678.6n {vdd}
+ 1698.5n {vdd}
+ 1698.6n 0
+ 1738.5n 0
+ 1738.6n {vdd}
+ 1748.5n {vdd}
+ 1748.6n 0
+ 1778.5n 0
+ 1778.6n {vdd}
+ 1788.5n {vdd}
+ 1788.6n 0
+ 1828.5n 0
+ 1828.6n {vdd}
+ 1838.5n {vdd}
+ 1838.6n 0
+ 1928.5n 0
+ 1928.6n {vdd}
+ 1948.5n {vdd}
+ 1948.6n 0
+ 1988.5n 0
+ 1988.6n {vdd}
+ 1998.5n {vdd}
+ 1998.6n 0
+ 2028.5n 0
+ 2028.6n {vdd}
+ 2038.5n {vdd}
+ 2038.6n 0
+ 2138.5n 0
+ 2138.6n {vdd}
+ 2158.5n {vdd}
+ 2158.6n 0
+ 2228.5n 0
+ 2228.6n {vdd}
+ 2258.5n {vdd}
+ 2258.6n 0
+ 2388.5n 0
+ 2388.6n {vdd}
+ 2408.5n {vdd}
+ 2408.6n 0
+ 2478.5n 0
+ 2478.6n {vdd}
+ 2508.5n {vdd}
+ 2508.6n 0
+ 2638.5n 0
+ 2638.6n {vdd}
+ 2658.5n {vdd}
+ 2658.6n 0
+ 2728.5n 0
+ 2728.6n {vdd}
+ 2758.5n {vdd}
+ 2758.6n 0
+ 2830n 0
+ )
vab ab 0 pwl(
+ 0n {vdd}
+ 28.5n {vdd}
+ 28.6n 0
+ 38.5n 0
+ 38.6n {vdd}
+ 88.5n {vdd}
+ 88.6n 0
+ 98.5n 0
+ 98.6n {vdd}
+ 138.5n {vdd}
+ 138.6n 0
+ 158.5n 0
+ 158.6n {vdd}
+ 278.5n {vdd}
+ 278.6n 0
+ 288.5n 0
+ 288.6n {vdd}
+ 338.5n {vdd}
+ 338.6n 0
+ 348.5n 0
+ 348.6n {vdd}
+ 388.5n {vdd}
+ 388.6n 0
+ 408.5n 0
+ 408.6n {vdd}
+ 528.5n {vdd}
+ 528.6n 0
+ 538.5n 0
+ 538.6n {vdd}
+ 588.5n {vdd}
+ 588.6n 0
+ 598.5n 0
+ 598.6n {vdd}
+ 638.5n {vdd}
+ 638.6n 0
+ 658.5n 0
+ 658.6n {vdd}
+ 778.5n {vdd}
+ 778.6n 0
+ 788.5n 0
+ 788.6n {vdd}
+ 838.5n {vdd}
+ 838.6n 0
+ 848.5n 0
+ 848.6n {vdd}
+ 888.5n {vdd}
+ 888.6n 0
+ 908.5n 0
+ 908.6n {vdd}
+ 1018.5n {vdd}
+ 1018.6n 0
+ 1068.5n 0
+ 1068.6n {vdd}
+ 1078.5n {vdd}
+ 1078.6n 0
+ 1088.5n 0
+ 1088.6n {vdd}
+ 1178.5n {vdd}
+ 1178.6n 0
+ 1198.5n 0
+ 1198.6n {vdd}
+ 1238.5n {vdd}
+ 1238.6n 0
+ 1248.5n 0
+ 1248.6n {vdd}
+ 1278.5n {vdd}
+ 1278.6n 0
+ 1288.5n 0
+ 1288.6n {vdd}
+ 1328.5n {vdd}
+ 1328.6n 0
+ 1338.5n 0
+ 1338.6n {vdd}
+ 1428.5n {vdd}
+ 1428.6n 0
+ 1448.5n 0
+ 1448.6n {vdd}
+ 1488.5n {vdd}
+ 1488.6n 0
+ 1498.5n 0
+ 1498.6n {vdd}
+ 1528.5n {vdd}
+ 1528.6n 0
+ 1538.5n 0
+ 1538.6n {vdd}
+ 1578.5n {vdd}
+ 1578.6n 0
+ 1588.5n 0
+ 1588.6n {vdd}
+ 1678.5n {vdd}
+ 1678.6n 0
+ 1698.5n 0
+ 1698.6n {vdd}
+ 1738.5n {vdd}
+ 1738.6n 0
+ 1748.5n 0
+ 1748.6n {vdd}
+ 1778.5n {vdd}
+ 1778.6n 0
+ 1788.5n 0
+ 1788.6n {vdd}
+ 1828.5n {vdd}
+ 1828.6n 0
+ 1838.5n 0
+ 1838.6n {vdd}
+ 1928.5n {vdd}
+ 1928.6n 0
+ 1948.5n 0
+ 1948.6n {vdd}
+ 1988.5n {vdd}
+ 1988.6n 0
+ 1998.5n 0
+ 1998.6n {vdd}
+ 2028.5n {vdd}
+ 2028.6n 0
+ 2038.5n 0
+ 2038.6n {vdd}
+ 2138.5n {vdd}
+ 2138.6n 0
+ 2158.5n 0
+ 2158.6n {vdd}
+ 2228.5n {vdd}
+ 2228.6n 0
+ 2258.5n 0
+ 2258.6n {vdd}
+ 2388.5n {vdd}
+ 2388.6n 0
+ 2408.5n 0
+ 2408.6n {vdd}
+ 2478.5n {vdd}
+ 2478.6n 0
+ 2508.5n 0
+ 2508.6n {vdd}
+ 2638.5n {vdd}
+ 2638.6n 0
+ 2658.5n 0
+ 2658.6n {vdd}
+ 2728.5n {vdd}
+ 2728.6n 0
+ 2758.5n 0
+ 2758.6n {vdd}
+ 2830n {vdd}
+ )
vb b 0 pwl(
+ 0n {vdd}
+ 68.5n {vdd}
+ 68.6n 0
+ 78.5n 0
+ 78.6n {vdd}
+ 128.5n {vdd}
+ 128.6n 0
+ 138.5n 0
+ 138.6n {vdd}
+ 188.5n {vdd}
+ 188.6n 0
+ 208.5n 0
+ 208.6n {vdd}
+ 318.5n {vdd}
+ 318.6n 0
+ 328.5n 0
+ 328.6n {vdd}
+ 378.5n {vdd}
+ 378.6n 0
+ 388.5n 0
+ 388.6n {vdd}
+ 438.5n {vdd}
+ 438.6n 0
+ 458.5n 0
+ 458.6n {vdd}
+ 568.5n {vdd}
+ 568.6n 0
+ 578.5n 0
+ 578.6n {vdd}
+ 628.5n {vdd}
+ 628.6n 0
+ 638.5n 0
+ 638.6n {vdd}
+ 688.5n {vdd}
+ 688.6n 0
+ 708.5n 0
+ 708.6n {vdd}
+ 818.5n {vdd}
+ 818.6n 0
+ 828.5n 0
+ 828.6n {vdd}
+ 878.5n {vdd}
+ 878.6n 0
+ 888.5n 0
+ 888.6n {vdd}
+ 938.5n {vdd}
+ 938.6n 0
+ 958.5n 0
+ 958.6n {vdd}
+ 1158.5n {vdd}
+ 1158.6n 0
+ 1178.5n 0
+ 1178.6n {vdd}
+ 1198.5n {vdd}
+ 1198.6n 0
+ 1208.5n 0
+ 1208.6n {vdd}
+ 1258.5n {vdd}
+ 1258.6n 0
+ 1268.5n 0
+ 1268.6n {vdd}
+ 1298.5n {vdd}
+ 1298.6n 0
+ 1308.5n 0
+ 1308.6n {vdd}
+ 1408.5n {vdd}
+ 1408.6n 0
+ 1428.5n 0
+ 1428.6n {vdd}
+ 1448.5n {vdd}
+ 1448.6n 0
+ 1458.5n 0
+ 1458.6n {vdd}
+ 1508.5n {vdd}
+ 1508.6n 0
+ 1518.5n 0
+ 1518.6n {vdd}
+ 1548.5n {vdd}
+ 1548.6n 0
+ 1558.5n 0
+ 1558.6n {vdd}
+ 1658.5n {vdd}
+ 1658.6n 0
+ 1678.5n 0
+ 1678.6n {vdd}
+ 1698.5n {vdd}
+ 1698.6n 0
+ 1708.5n 0
+ 1708.6n {vdd}
+ 1758.5n {vdd}
+ 1758.6n 0
+ 1768.5n 0
+ 1768.6n {vdd}
+ 1798.5n {vdd}
+ 1798.6n 0
+ 1808.5n 0
+ 1808.6n {vdd}
+ 1908.5n {vdd}
+ 1908.6n 0
+ 1928.5n 0
+ 1928.6n {vdd}
+ 1948.5n {vdd}
+ 1948.6n 0
+ 1958.5n 0
+ 1958.6n {vdd}
+ 2008.5n {vdd}
+ 2008.6n 0
+ 2018.5n 0
+ 2018.6n {vdd}
+ 2048.5n {vdd}
+ 2048.6n 0
+ 2058.5n 0
+ 2058.6n {vdd}
+ 2118.5n {vdd}
+ 2118.6n 0
+ 2138.5n 0
+ 2138.6n {vdd}
+ 2258.5n {vdd}
+ 2258.6n 0
+ 2288.5n 0
+ 2288.6n {vdd}
+ 2368.5n {vdd}
+ 2368.6n 0
+ 2388.5n 0
+ 2388.6n {vdd}
+ 2508.5n {vdd}
+ 2508.6n 0
+ 2538.5n 0
+ 2538.6n {vdd}
+ 2618.5n {vdd}
+ 2618.6n 0
+ 2638.5n 0
+ 2638.6n {vdd}
+ 2758.5n {vdd}
+ 2758.6n 0
+ 2788.5n 0
+ 2788.6n {vdd}
+ 2830n {vdd}
+ )
vbb bb 0 pwl(
+ 0n 0
+ 68.5n 0
+ 68.6n {vdd}
+ 78.5n {vdd}
+ 78.6n 0
+ 128.5n 0
+ 128.6n {vdd}
+ 138.5n {vdd}
+ 138.6n 0
+ 188.5n 0
+ 188.6n {vdd}
+ 208.5n {vdd}
+ 208.6n 0
+ 318.5n 0
+ 318.6n {vdd}
+ 328.5n {vdd}
+ 328.6n 0
+ 378.5n 0
+ 378.6n {vdd}
+ 388.5n {vdd}
+ 388.6n 0
+ 438.5n 0
+ 438.6n {vdd}
+ 458.5n {vdd}
+ 458.6n 0
+ 568.5n 0
+ 568.6n {vdd}
+ 578.5n {vdd}
+ 578.6n 0
+ 628.5n 0
+ 628.6n {vdd}
+ 638.5n {vdd}
+ 638.6n 0
+ 688.5n 0
+ 688.6n {vdd}
+ 708.5n {vdd}
+ 708.6n 0
+ 818.5n 0
+ 818.6n {vdd}
+ 828.5n {vdd}
+ 828.6n 0
+ 878.5n 0
+ 878.6n {vdd}
+ 888.5n {vdd}
+ 888.6n 0
+ 938.5n 0
+ 938.6n {vdd}
+ 958.5n {vdd}
+ 958.6n 0
+ 1158.5n 0
+ 1158.6n {vdd}
+ 1178.5n {vdd}
+ 1178.6n 0
+ 1198.5n 0
+ 1198.6n {vdd}
+ 1208.5n {vdd}
+ 1208.6n 0
+ 1258.5n 0
+ 1258.6n {vdd}
+ 1268.5n {vdd}
+ 1268.6n 0
+ 1298.5n 0
+ 1298.6n {vdd}
+ 1308.5n {vdd}
+ 1308.6n 0
+ 1408.5n 0
+ 1408.6n {vdd}
+ 1428.5n {vdd}
+ 1428.6n 0
+ 1448.5n 0
+ 1448.6n {vdd}
+ 1458.5n {vdd}
+ 1458.6n 0
+ 1508.5n 0
+ 1508.6n {vdd}
+ 1518.5n {vdd}
+ 1518.6n 0
+ 1548.5n 0
+ 1548.6n {vdd}
+ 1558.5n {vdd}
+ 1558.6n 0
+ 1658.5n 0
+ 1658.6n {vdd}
+ 1678.5n {vdd}
+ 1678.6n 0
+ 1698.5n 0
+ 1698.6n {vdd}
+ 1708.5n {vdd}
+ 1708.6n 0
+ 1758.5n 0
+ 1758.6n {vdd}
+ 1768.5n {vdd}
+ 1768.6n 0
+ 1798.5n 0
+ 1798.6n {vdd}
+ 1808.5n {vdd}
+ 1808.6n 0
+ 1908.5n 0
+ 1908.6n {vdd}
+ 1928.5n {vdd}
+ 1928.6n 0
+ 1948.5n 0
+ 1948.6n {vdd}
+ 1958.5n {vdd}
+ 1958.6n 0
+ 2008.5n 0
+ 2008.6n {vdd}
+ 2018.5n {vdd}
+ 2018.6n 0
+ 2048.5n 0
+ 2048.6n {vdd}
+ 2058.5n {vdd}
+ 2058.6n 0
+ 2118.5n 0
+ 2118.6n {vdd}
+ 2138.5n {vdd}
+ 2138.6n 0
+ 2258.5n 0
+ 2258.6n {vdd}
+ 2288.5n {vdd}
+ 2288.6n 0
+ 2368.5n 0
+ 2368.6n {vdd}
+ 2388.5n {vdd}
+ 2388.6n 0
+ 2508.5n 0
+ 2508.6n {vdd}
+ 2538.5n {vdd}
+ 2538.6n 0
+ 2618.5n 0
+ 2618.6n {vdd}
+ 2638.5n {vdd}
+ 2638.6n 0
+ 2758.5n 0
+ 2758.6n {vdd}
+ 2788.5n {vdd}
+ 2788.6n 0
+ 2830n 0
+ )
.ends conv_patterns
