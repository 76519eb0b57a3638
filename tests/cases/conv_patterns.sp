* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only conv_patterns
* inputs a, ab, b, bb of the converter's retiming flip-flops, one sample a 10 ns period, changing 8.5 ns into the period with 100 ps edges, levels 0 and vdd
* the upper and lower comparators make equally many MAG toggles in every pattern
* window a: samples 2 to 77, pattern 25, high 8, toggles 10, jumps 1
* window b: samples 80 to 180, pattern 25, high 10, toggles 12, jumps 2
* window c: samples 180 to 255, pattern 25, high 10, toggles 4, jumps 2
* levels 0+000-++000--0000000+000-0+000-++000--0000000+000-0+000-++000--0000000+000-0++++0-00+0000000--++-000+0-0+0-00+0000000--++-000+0-0+0-00+0000000--++-000+0-0+0-00+0000000--++-000+0-0++++---00000000--++0000000+++---00000000--++0000000+++---00000000--++00000000
.subckt conv_patterns a ab b bb
va a 0 pwl(
+ 0n 0
+ 8.5n 0
+ 8.6n {vdd}
+ 18.5n {vdd}
+ 18.6n 0
+ 58.5n 0
+ 58.6n {vdd}
+ 78.5n {vdd}
+ 78.6n 0
+ 198.5n 0
+ 198.6n {vdd}
+ 208.5n {vdd}
+ 208.6n 0
+ 258.5n 0
+ 258.6n {vdd}
+ 268.5n {vdd}
+ 268.6n 0
+ 308.5n 0
+ 308.6n {vdd}
+ 328.5n {vdd}
+ 328.6n 0
+ 448.5n 0
+ 448.6n {vdd}
+ 458.5n {vdd}
+ 458.6n 0
+ 508.5n 0
+ 508.6n {vdd}
+ 518.5n {vdd}
+ 518.6n 0
+ 558.5n 0
+ 558.6n {vdd}
+ 578.5n {vdd}
+ 578.6n 0
+ 698.5n 0
+ 698.6n {vdd}
+ 708.5n {vdd}
+ 708.6n 0
+ 758.5n 0
+ 758.6n {vdd}
+ 798.5n {vdd}
+ 798.6n 0
+ 838.5n 0
+ 838.6n {vdd}
+ 848.5n {vdd}
+ 848.6n 0
+ 938.5n 0
+ 938.6n {vdd}
+ 958.5n {vdd}
+ 958.6n 0
+ 998.5n 0
+ 998.6n {vdd}
+ 1008.5n {vdd}
+ 1008.6n 0
+ 1038.5n 0
+ 1038.6n {vdd}
+ 1048.5n {vdd}
+ 1048.6n 0
+ 1088.5n 0
+ 1088.6n {vdd}
+ 1098.5n {vdd}
+ 1098.6n 0
+ 1188.5n 0
+ 1188.6n {vdd}
+ 1208.5n {vdd}
+ 1208.6n 0
+ 1248.5n 0
+ 1248.6n {vdd}
+ 1258.5n {vdd}
+ 1258.6n 0
+ 1288.5n 0
+ 1288.6n {vdd}
+ 1298.5n {vdd}
+ 1298.6n 0
+ 1338.5n 0
+ 1338.6n {vdd}
+ 1348.5n {vdd}
+ 1348.6n 0
+ 1438.5n 0
+ 1438.6n {vdd}
+ 1458.5n {vdd}
+ 1458.6n 0
+ 1498.5n 0
+ 1498.6n {vdd}
+ 1508.5n {vdd}
+ 1508.6n 0
+ 1538.5n 0
+ 1538.6n {vdd}
+ 1548.5n {vdd}
+ 1548.6n 0
+ 1588.5n 0
+ 1588.6n {vdd}
+ 1598.5n {vdd}
+ 1598.6n 0
+ 1688.5n 0
+ 1688.6n {vdd}
+ 1708.5n {vdd}
+ 1708.6n 0
+ 1748.5n 0
+ 1748.6n {vdd}
+ 1758.5n {vdd}
+ 1758.6n 0
+ 1788.5n 0
+ 1788.6n {vdd}
+ 1828.5n {vdd}
+ 1828.6n 0
+ 1958.5n 0
+ 1958.6n {vdd}
+ 1978.5n {vdd}
+ 1978.6n 0
+ 2048.5n 0
+ 2048.6n {vdd}
+ 2078.5n {vdd}
+ 2078.6n 0
+ 2208.5n 0
+ 2208.6n {vdd}
+ 2228.5n {vdd}
+ 2228.6n 0
+ 2298.5n 0
+ 2298.6n {vdd}
+ 2328.5n {vdd}
+ 2328.6n 0
+ 2458.5n 0
+ 2458.6n {vdd}
+ 2478.5n {vdd}
+ 2478.6n 0
+ 2560n 0
+ )
vab ab 0 pwl(
+ 0n {vdd}
+ 8.5n {vdd}
+ 8.6n 0
+ 18.5n 0
+ 18.6n {vdd}
+ 58.5n {vdd}
+ 58.6n 0
+ 78.5n 0
+ 78.6n {vdd}
+ 198.5n {vdd}
+ 198.6n 0
+ 208.5n 0
+ 208.6n {vdd}
+ 258.5n {vdd}
+ 258.6n 0
+ 268.5n 0
+ 268.6n {vdd}
+ 308.5n {vdd}
+ 308.6n 0
+ 328.5n 0
+ 328.6n {vdd}
+ 448.5n {vdd}
+ 448.6n 0
+ 458.5n 0
+ 458.6n {vdd}
+ 508.5n {vdd}
+ 508.6n 0
+ 518.5n 0
+ 518.6n {vdd}
+ 558.5n {vdd}
+ 558.6n 0
+ 578.5n 0
+ 578.6n {vdd}
+ 698.5n {vdd}
+ 698.6n 0
+ 708.5n 0
+ 708.6n {vdd}
+ 758.5n {vdd}
+ 758.6n 0
+ 798.5n 0
+ 798.6n {vdd}
+ 838.5n {vdd}
+ 838.6n 0
+ 848.5n 0
+ 848.6n {vdd}
+ 938.5n {vdd}
+ 938.6n 0
+ 958.5n 0
+ 958.6n {vdd}
+ 998.5n {vdd}
+ 998.6n 0
+ 1008.5n 0
+ 1008.6n {vdd}
+ 1038.5n {vdd}
+ 1038.6n 0
+ 1048.5n 0
+ 1048.6n {vdd}
+ 1088.5n {vdd}
+ 1088.6n 0
+ 1098.5n 0
+ 1098.6n {vdd}
+ 1188.5n {vdd}
+ 1188.6n 0
+ 1208.5n 0
+ 1208.6n {vdd}
+ 1248.5n {vdd}
+ 1248.6n 0
+ 1258.5n 0
+ 1258.6n {vdd}
+ 1288.5n {vdd}
+ 1288.6n 0
+ 1298.5n 0
+ 1298.6n {vdd}
+ 1338.5n {vdd}
+ 1338.6n 0
+ 1348.5n 0
+ 1348.6n {vdd}
+ 1438.5n {vdd}
+ 1438.6n 0
+ 1458.5n 0
+ 1458.6n {vdd}
+ 1498.5n {vdd}
+ 1498.6n 0
+ 1508.5n 0
+ 1508.6n {vdd}
+ 1538.5n {vdd}
+ 1538.6n 0
+ 1548.5n 0
+ 1548.6n {vdd}
+ 1588.5n {vdd}
+ 1588.6n 0
+ 1598.5n 0
+ 1598.6n {vdd}
+ 1688.5n {vdd}
+ 1688.6n 0
+ 1708.5n 0
+ 1708.6n {vdd}
+ 1748.5n {vdd}
+ 1748.6n 0
+ 1758.5n 0
+ 1758.6n {vdd}
+ 1788.5n {vdd}
+ 1788.6n 0
+ 1828.5n 0
+ 1828.6n {vdd}
+ 1958.5n {vdd}
+ 1958.6n 0
+ 1978.5n 0
+ 1978.6n {vdd}
+ 2048.5n {vdd}
+ 2048.6n 0
+ 2078.5n 0
+ 2078.6n {vdd}
+ 2208.5n {vdd}
+ 2208.6n 0
+ 2228.5n 0
+ 2228.6n {vdd}
+ 2298.5n {vdd}
+ 2298.6n 0
+ 2328.5n 0
+ 2328.6n {vdd}
+ 2458.5n {vdd}
+ 2458.6n 0
+ 2478.5n 0
+ 2478.6n {vdd}
+ 2560n {vdd}
+ )
vb b 0 pwl(
+ 0n {vdd}
+ 48.5n {vdd}
+ 48.6n 0
+ 58.5n 0
+ 58.6n {vdd}
+ 108.5n {vdd}
+ 108.6n 0
+ 128.5n 0
+ 128.6n {vdd}
+ 238.5n {vdd}
+ 238.6n 0
+ 248.5n 0
+ 248.6n {vdd}
+ 298.5n {vdd}
+ 298.6n 0
+ 308.5n 0
+ 308.6n {vdd}
+ 358.5n {vdd}
+ 358.6n 0
+ 378.5n 0
+ 378.6n {vdd}
+ 488.5n {vdd}
+ 488.6n 0
+ 498.5n 0
+ 498.6n {vdd}
+ 548.5n {vdd}
+ 548.6n 0
+ 558.5n 0
+ 558.6n {vdd}
+ 608.5n {vdd}
+ 608.6n 0
+ 628.5n 0
+ 628.6n {vdd}
+ 738.5n {vdd}
+ 738.6n 0
+ 748.5n 0
+ 748.6n {vdd}
+ 808.5n {vdd}
+ 808.6n 0
+ 818.5n 0
+ 818.6n {vdd}
+ 918.5n {vdd}
+ 918.6n 0
+ 938.5n 0
+ 938.6n {vdd}
+ 958.5n {vdd}
+ 958.6n 0
+ 968.5n 0
+ 968.6n {vdd}
+ 1018.5n {vdd}
+ 1018.6n 0
+ 1028.5n 0
+ 1028.6n {vdd}
+ 1058.5n {vdd}
+ 1058.6n 0
+ 1068.5n 0
+ 1068.6n {vdd}
+ 1168.5n {vdd}
+ 1168.6n 0
+ 1188.5n 0
+ 1188.6n {vdd}
+ 1208.5n {vdd}
+ 1208.6n 0
+ 1218.5n 0
+ 1218.6n {vdd}
+ 1268.5n {vdd}
+ 1268.6n 0
+ 1278.5n 0
+ 1278.6n {vdd}
+ 1308.5n {vdd}
+ 1308.6n 0
+ 1318.5n 0
+ 1318.6n {vdd}
+ 1418.5n {vdd}
+ 1418.6n 0
+ 1438.5n 0
+ 1438.6n {vdd}
+ 1458.5n {vdd}
+ 1458.6n 0
+ 1468.5n 0
+ 1468.6n {vdd}
+ 1518.5n {vdd}
+ 1518.6n 0
+ 1528.5n 0
+ 1528.6n {vdd}
+ 1558.5n {vdd}
+ 1558.6n 0
+ 1568.5n 0
+ 1568.6n {vdd}
+ 1668.5n {vdd}
+ 1668.6n 0
+ 1688.5n 0
+ 1688.6n {vdd}
+ 1708.5n {vdd}
+ 1708.6n 0
+ 1718.5n 0
+ 1718.6n {vdd}
+ 1768.5n {vdd}
+ 1768.6n 0
+ 1778.5n 0
+ 1778.6n {vdd}
+ 1828.5n {vdd}
+ 1828.6n 0
+ 1858.5n 0
+ 1858.6n {vdd}
+ 1938.5n {vdd}
+ 1938.6n 0
+ 1958.5n 0
+ 1958.6n {vdd}
+ 2078.5n {vdd}
+ 2078.6n 0
+ 2108.5n 0
+ 2108.6n {vdd}
+ 2188.5n {vdd}
+ 2188.6n 0
+ 2208.5n 0
+ 2208.6n {vdd}
+ 2328.5n {vdd}
+ 2328.6n 0
+ 2358.5n 0
+ 2358.6n {vdd}
+ 2438.5n {vdd}
+ 2438.6n 0
+ 2458.5n 0
+ 2458.6n {vdd}
+ 2560n {vdd}
+ )
vbb bb 0 pwl(
+ 0n 0
+ 48.5n 0
+ 48.6n {vdd}
+ 58.5n {vdd}
+ 58.6n 0
+ 108.5n 0
+ 108.6n {vdd}
+ 128.5n {vdd}
+ 128.6n 0
+ 238.5n 0
+ 238.6n {vdd}
+ 248.5n {vdd}
+ 248.6n 0
+ 298.5n 0
+ 298.6n {vdd}
+ 308.5n {vdd}
+ 308.6n 0
+ 358.5n 0
+ 358.6n {vdd}
+ 378.5n {vdd}
+ 378.6n 0
+ 488.5n 0
+ 488.6n {vdd}
+ 498.5n {vdd}
+ 498.6n 0
+ 548.5n 0
+ 548.6n {vdd}
+ 558.5n {vdd}
+ 558.6n 0
+ 608.5n 0
+ 608.6n {vdd}
+ 628.5n {vdd}
+ 628.6n 0
+ 738.5n 0
+ 738.6n {vdd}
+ 748.5n {vdd}
+ 748.6n 0
+ 808.5n 0
+ 808.6n {vdd}
+ 818.5n {vdd}
+ 818.6n 0
+ 918.5n 0
+ 918.6n {vdd}
+ 938.5n {vdd}
+ 938.6n 0
+ 958.5n 0
+ 958.6n {vdd}
+ 968.5n {vdd}
+ 968.6n 0
+ 1018.5n 0
+ 1018.6n {vdd}
+ 1028.5n {vdd}
+ 1028.6n 0
+ 1058.5n 0
+ 1058.6n {vdd}
+ 1068.5n {vdd}
+ 1068.6n 0
+ 1168.5n 0
+ 1168.6n {vdd}
+ 1188.5n {vdd}
+ 1188.6n 0
+ 1208.5n 0
+ 1208.6n {vdd}
+ 1218.5n {vdd}
+ 1218.6n 0
+ 1268.5n 0
+ 1268.6n {vdd}
+ 1278.5n {vdd}
+ 1278.6n 0
+ 1308.5n 0
+ 1308.6n {vdd}
+ 1318.5n {vdd}
+ 1318.6n 0
+ 1418.5n 0
+ 1418.6n {vdd}
+ 1438.5n {vdd}
+ 1438.6n 0
+ 1458.5n 0
+ 1458.6n {vdd}
+ 1468.5n {vdd}
+ 1468.6n 0
+ 1518.5n 0
+ 1518.6n {vdd}
+ 1528.5n {vdd}
+ 1528.6n 0
+ 1558.5n 0
+ 1558.6n {vdd}
+ 1568.5n {vdd}
+ 1568.6n 0
+ 1668.5n 0
+ 1668.6n {vdd}
+ 1688.5n {vdd}
+ 1688.6n 0
+ 1708.5n 0
+ 1708.6n {vdd}
+ 1718.5n {vdd}
+ 1718.6n 0
+ 1768.5n 0
+ 1768.6n {vdd}
+ 1778.5n {vdd}
+ 1778.6n 0
+ 1828.5n 0
+ 1828.6n {vdd}
+ 1858.5n {vdd}
+ 1858.6n 0
+ 1938.5n 0
+ 1938.6n {vdd}
+ 1958.5n {vdd}
+ 1958.6n 0
+ 2078.5n 0
+ 2078.6n {vdd}
+ 2108.5n {vdd}
+ 2108.6n 0
+ 2188.5n 0
+ 2188.6n {vdd}
+ 2208.5n {vdd}
+ 2208.6n 0
+ 2328.5n 0
+ 2328.6n {vdd}
+ 2358.5n {vdd}
+ 2358.6n 0
+ 2438.5n 0
+ 2438.6n {vdd}
+ 2458.5n {vdd}
+ 2458.6n 0
+ 2560n 0
+ )
.ends conv_patterns
