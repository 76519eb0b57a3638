* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only conv_stair
* differential levels held 10 ns, changing 2.5 ns into the period with 100 ps edges, sigma 100 mV, 20 mV clear of 0 and +/-90 mV, pattern of 10 samples, seed name converter-stair
* window a: 0 to 6e-07 s, MAG duty 30 %
* window b: 6e-07 to 1.1e-06 s, MAG duty 40 %
.subckt conv_stair p n
v1 p n pwl(
+ 0n -0.06857
+ 2.5n -0.06857
+ 2.6n -0.2266
+ 12.5n -0.2266
+ 12.6n -0.03313
+ 22.5n -0.03313
+ 22.6n -0.05953
+ 32.5n -0.05953
+ 32.6n -0.2406
+ 42.5n -0.2406
+ 42.6n -0.1124
+ 52.5n -0.1124
+ 52.6n 0.03683
+ 62.5n 0.03683
+ 62.6n -0.04867
+ 72.5n -0.04867
+ 72.6n -0.03077
+ 82.5n -0.03077
+ 82.6n -0.05582
+ 92.5n -0.05582
+ 92.6n -0.06857
+ 102.5n -0.06857
+ 102.6n -0.2266
+ 112.5n -0.2266
+ 112.6n -0.03313
+ 122.5n -0.03313
+ 122.6n -0.05953
+ 132.5n -0.05953
+ 132.6n -0.2406
+ 142.5n -0.2406
+ 142.6n -0.1124
+ 152.5n -0.1124
+ 152.6n 0.03683
+ 162.5n 0.03683
+ 162.6n -0.04867
+ 172.5n -0.04867
+ 172.6n -0.03077
+ 182.5n -0.03077
+ 182.6n -0.05582
+ 192.5n -0.05582
+ 192.6n -0.06857
+ 202.5n -0.06857
+ 202.6n -0.2266
+ 212.5n -0.2266
+ 212.6n -0.03313
+ 222.5n -0.03313
+ 222.6n -0.05953
+ 232.5n -0.05953
+ 232.6n -0.2406
+ 242.5n -0.2406
+ 242.6n -0.1124
+ 252.5n -0.1124
+ 252.6n 0.03683
+ 262.5n 0.03683
+ 262.6n -0.04867
+ 272.5n -0.04867
+ 272.6n -0.03077
+ 282.5n -0.03077
+ 282.6n -0.05582
+ 292.5n -0.05582
+ 292.6n -0.06857
+ 302.5n -0.06857
+ 302.6n -0.2266
+ 312.5n -0.2266
+ 312.6n -0.03313
+ 322.5n -0.03313
+ 322.6n -0.05953
+ 332.5n -0.05953
+ 332.6n -0.2406
+ 342.5n -0.2406
+ 342.6n -0.1124
+ 352.5n -0.1124
+ 352.6n 0.03683
+ 362.5n 0.03683
+ 362.6n -0.04867
+ 372.5n -0.04867
+ 372.6n -0.03077
+ 382.5n -0.03077
+ 382.6n -0.05582
+ 392.5n -0.05582
+ 392.6n -0.06857
+ 402.5n -0.06857
+ 402.6n -0.2266
+ 412.5n -0.2266
+ 412.6n -0.03313
+ 422.5n -0.03313
+ 422.6n -0.05953
+ 432.5n -0.05953
+ 432.6n -0.2406
+ 442.5n -0.2406
+ 442.6n -0.1124
+ 452.5n -0.1124
+ 452.6n 0.03683
+ 462.5n 0.03683
+ 462.6n -0.04867
+ 472.5n -0.04867
+ 472.6n -0.03077
+ 482.5n -0.03077
+ 482.6n -0.05582
+ 492.5n -0.05582
+ 492.6n -0.06857
+ 502.5n -0.06857
+ 502.6n -0.2266
+ 512.5n -0.2266
+ 512.6n -0.03313
+ 522.5n -0.03313
+ 522.6n -0.05953
+ 532.5n -0.05953
+ 532.6n -0.2406
+ 542.5n -0.2406
+ 542.6n -0.1124
+ 552.5n -0.1124
+ 552.6n 0.03683
+ 562.5n 0.03683
+ 562.6n -0.04867
+ 572.5n -0.04867
+ 572.6n -0.03077
+ 582.5n -0.03077
+ 582.6n -0.05582
+ 592.5n -0.05582
+ 592.6n -0.0386
+ 602.5n -0.0386
+ 602.6n 0.03525
+ 612.5n 0.03525
+ 612.6n -0.06621
+ 622.5n -0.06621
+ 622.6n 0.1689
+ 632.5n 0.1689
+ 632.6n -0.02276
+ 642.5n -0.02276
+ 642.6n 0.03362
+ 652.5n 0.03362
+ 652.6n -0.04995
+ 662.5n -0.04995
+ 662.6n 0.114
+ 672.5n 0.114
+ 672.6n -0.2418
+ 682.5n -0.2418
+ 682.6n -0.2011
+ 692.5n -0.2011
+ 692.6n -0.0386
+ 702.5n -0.0386
+ 702.6n 0.03525
+ 712.5n 0.03525
+ 712.6n -0.06621
+ 722.5n -0.06621
+ 722.6n 0.1689
+ 732.5n 0.1689
+ 732.6n -0.02276
+ 742.5n -0.02276
+ 742.6n 0.03362
+ 752.5n 0.03362
+ 752.6n -0.04995
+ 762.5n -0.04995
+ 762.6n 0.114
+ 772.5n 0.114
+ 772.6n -0.2418
+ 782.5n -0.2418
+ 782.6n -0.2011
+ 792.5n -0.2011
+ 792.6n -0.0386
+ 802.5n -0.0386
+ 802.6n 0.03525
+ 812.5n 0.03525
+ 812.6n -0.06621
+ 822.5n -0.06621
+ 822.6n 0.1689
+ 832.5n 0.1689
+ 832.6n -0.02276
+ 842.5n -0.02276
+ 842.6n 0.03362
+ 852.5n 0.03362
+ 852.6n -0.04995
+ 862.5n -0.04995
+ 862.6n 0.114
+ 872.5n 0.114
+ 872.6n -0.2418
+ 882.5n -0.2418
+ 882.6n -0.2011
+ 892.5n -0.2011
+ 892.6n -0.0386
+ 902.5n -0.0386
+ 902.6n 0.03525
+ 912.5n 0.03525
+ 912.6n -0.06621
+ 922.5n -0.06621
+ 922.6n 0.1689
+ 932.5n 0.1689
+ 932.6n -0.02276
+ 942.5n -0.02276
+ 942.6n 0.03362
+ 952.5n 0.03362
+ 952.6n -0.04995
+ 962.5n -0.04995
+ 962.6n 0.114
+ 972.5n 0.114
+ 972.6n -0.2418
+ 982.5n -0.2418
+ 982.6n -0.2011
+ 992.5n -0.2011
+ 992.6n -0.0386
+ 1002.5n -0.0386
+ 1002.6n 0.03525
+ 1012.5n 0.03525
+ 1012.6n -0.06621
+ 1022.5n -0.06621
+ 1022.6n 0.1689
+ 1032.5n 0.1689
+ 1032.6n -0.02276
+ 1042.5n -0.02276
+ 1042.6n 0.03362
+ 1052.5n 0.03362
+ 1052.6n -0.04995
+ 1062.5n -0.04995
+ 1062.6n 0.114
+ 1072.5n 0.114
+ 1072.6n -0.2418
+ 1082.5n -0.2418
+ 1082.6n -0.2011
+ 1100n -0.2011
+ )
.ends conv_stair
