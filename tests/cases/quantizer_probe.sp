* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only quantizer_probe
* quiet to 0.2 us, then one probe a period: NPRPNRNPFPNF (P and N full scale 90 mV, R and F ramps of 21.93 mV/ns through zero 4.4 ns into the period, the record's steepest slope)
* from 0.33 us: if_m20dbm_c from 0.4 to 1.47 us
.subckt quantizer_probe p n
v1 p n pwl(
+ 0n 0
+ 200n 0
+ 201.4n -0.09
+ 205.9n -0.09
+ 211.4n 0.09
+ 215.9n 0.09
+ 221.4n -0.06578
+ 227.4n 0.06578
+ 231.4n 0.09
+ 235.9n 0.09
+ 241.4n -0.09
+ 245.9n -0.09
+ 251.4n -0.06578
+ 257.4n 0.06578
+ 261.4n -0.09
+ 265.9n -0.09
+ 271.4n 0.09
+ 275.9n 0.09
+ 281.4n 0.06578
+ 287.4n -0.06578
+ 291.4n 0.09
+ 295.9n 0.09
+ 301.4n -0.09
+ 305.9n -0.09
+ 311.4n 0.06578
+ 317.4n -0.06578
+ 330n 0.01027
+ 331n 0.00445
+ 332n -0.001984
+ 333n -0.00883
+ 334n -0.01588
+ 335n -0.02293
+ 336n -0.02978
+ 337n -0.03624
+ 338n -0.04212
+ 339n -0.04729
+ 340n -0.05159
+ 341n -0.05493
+ 342n -0.05724
+ 343n -0.05847
+ 344n -0.05861
+ 345n -0.0577
+ 346n -0.05579
+ 347n -0.053
+ 348n -0.04946
+ 349n -0.04533
+ 350n -0.04081
+ 351n -0.03611
+ 352n -0.03144
+ 353n -0.02705
+ 354n -0.02314
+ 355n -0.01992
+ 356n -0.01757
+ 357n -0.01622
+ 358n -0.01599
+ 359n -0.01691
+ 360n -0.01897
+ 361n -0.02211
+ 362n -0.0262
+ 363n -0.03107
+ 364n -0.03647
+ 365n -0.04215
+ 366n -0.04779
+ 367n -0.05308
+ 368n -0.0577
+ 369n -0.06135
+ 370n -0.06376
+ 371n -0.06468
+ 372n -0.06395
+ 373n -0.06148
+ 374n -0.05723
+ 375n -0.05126
+ 376n -0.04372
+ 377n -0.03482
+ 378n -0.02486
+ 379n -0.01419
+ 380n -0.003201
+ 381n 0.007682
+ 382n 0.01803
+ 383n 0.02742
+ 384n 0.03548
+ 385n 0.04188
+ 386n 0.04635
+ 387n 0.04873
+ 388n 0.04893
+ 389n 0.04698
+ 390n 0.04301
+ 391n 0.03722
+ 392n 0.02993
+ 393n 0.02152
+ 394n 0.01242
+ 395n 0.003102
+ 396n -0.005954
+ 397n -0.01428
+ 398n -0.02144
+ 399n -0.02706
+ 400n -0.03083
+ 401n -0.03256
+ 402n -0.03213
+ 403n -0.02954
+ 404n -0.02491
+ 405n -0.01845
+ 406n -0.01045
+ 407n -0.001301
+ 408n 0.00856
+ 409n 0.01866
+ 410n 0.02851
+ 411n 0.03765
+ 412n 0.04562
+ 413n 0.05206
+ 414n 0.05666
+ 415n 0.05921
+ 416n 0.05959
+ 417n 0.0578
+ 418n 0.05394
+ 419n 0.04819
+ 420n 0.04084
+ 421n 0.03225
+ 422n 0.02282
+ 423n 0.013
+ 424n 0.003227
+ 425n -0.006055
+ 426n -0.01444
+ 427n -0.02158
+ 428n -0.02719
+ 429n -0.03106
+ 430n -0.03308
+ 431n -0.03322
+ 432n -0.03155
+ 433n -0.0282
+ 434n -0.02339
+ 435n -0.0174
+ 436n -0.01054
+ 437n -0.003138
+ 438n 0.004459
+ 439n 0.01192
+ 440n 0.01896
+ 441n 0.0253
+ 442n 0.03076
+ 443n 0.03518
+ 444n 0.0385
+ 445n 0.04069
+ 446n 0.04182
+ 447n 0.04197
+ 448n 0.04129
+ 449n 0.03996
+ 450n 0.03817
+ 451n 0.03611
+ 452n 0.03398
+ 453n 0.03194
+ 454n 0.03014
+ 455n 0.02868
+ 456n 0.02761
+ 457n 0.02696
+ 458n 0.0267
+ 459n 0.02677
+ 460n 0.02708
+ 461n 0.02751
+ 462n 0.02794
+ 463n 0.02824
+ 464n 0.02828
+ 465n 0.02795
+ 466n 0.02719
+ 467n 0.02592
+ 468n 0.02414
+ 469n 0.02186
+ 470n 0.01912
+ 471n 0.01602
+ 472n 0.01264
+ 473n 0.009122
+ 474n 0.005584
+ 475n 0.002161
+ 476n -0.001025
+ 477n -0.003864
+ 478n -0.006269
+ 479n -0.008182
+ 480n -0.00957
+ 481n -0.01043
+ 482n -0.0108
+ 483n -0.01071
+ 484n -0.01025
+ 485n -0.009498
+ 486n -0.008535
+ 487n -0.007451
+ 488n -0.006318
+ 489n -0.005196
+ 490n -0.00412
+ 491n -0.003102
+ 492n -0.002128
+ 493n -0.001158
+ 494n -0.0001318
+ 495n 0.001027
+ 496n 0.002404
+ 497n 0.004085
+ 498n 0.006147
+ 499n 0.008648
+ 500n 0.01162
+ 501n 0.01507
+ 502n 0.01895
+ 503n 0.02319
+ 504n 0.02766
+ 505n 0.03221
+ 506n 0.03664
+ 507n 0.04073
+ 508n 0.04426
+ 509n 0.047
+ 510n 0.04872
+ 511n 0.04924
+ 512n 0.0484
+ 513n 0.04612
+ 514n 0.04235
+ 515n 0.03713
+ 516n 0.03058
+ 517n 0.02288
+ 518n 0.01429
+ 519n 0.00511
+ 520n -0.00428
+ 521n -0.01348
+ 522n -0.02208
+ 523n -0.02967
+ 524n -0.03585
+ 525n -0.04029
+ 526n -0.0427
+ 527n -0.04287
+ 528n -0.04071
+ 529n -0.03621
+ 530n -0.02947
+ 531n -0.02069
+ 532n -0.01018
+ 533n 0.001658
+ 534n 0.01436
+ 535n 0.0274
+ 536n 0.04022
+ 537n 0.05227
+ 538n 0.06298
+ 539n 0.07187
+ 540n 0.07849
+ 541n 0.0825
+ 542n 0.08365
+ 543n 0.08181
+ 544n 0.07698
+ 545n 0.06928
+ 546n 0.05895
+ 547n 0.04634
+ 548n 0.0319
+ 549n 0.01617
+ 550n -0.0002801
+ 551n -0.01684
+ 552n -0.03288
+ 553n -0.04781
+ 554n -0.06109
+ 555n -0.07224
+ 556n -0.08086
+ 557n -0.08667
+ 558n -0.08951
+ 559n -0.08931
+ 560n -0.08616
+ 561n -0.08022
+ 562n -0.0718
+ 563n -0.06126
+ 564n -0.04905
+ 565n -0.03568
+ 566n -0.02169
+ 567n -0.007594
+ 568n 0.006066
+ 569n 0.0188
+ 570n 0.03018
+ 571n 0.03982
+ 572n 0.04744
+ 573n 0.05282
+ 574n 0.05585
+ 575n 0.0565
+ 576n 0.05481
+ 577n 0.05093
+ 578n 0.04504
+ 579n 0.0374
+ 580n 0.02829
+ 581n 0.01802
+ 582n 0.00693
+ 583n -0.004667
+ 584n -0.01646
+ 585n -0.02816
+ 586n -0.03952
+ 587n -0.05032
+ 588n -0.06038
+ 589n -0.06956
+ 590n -0.07777
+ 591n -0.08494
+ 592n -0.09105
+ 593n -0.09607
+ 594n -0.1
+ 595n -0.103
+ 596n -0.1049
+ 597n -0.1058
+ 598n -0.1058
+ 599n -0.1049
+ 600n -0.1031
+ 601n -0.1005
+ 602n -0.097
+ 603n -0.09268
+ 604n -0.08755
+ 605n -0.08165
+ 606n -0.07501
+ 607n -0.06768
+ 608n -0.05973
+ 609n -0.05126
+ 610n -0.04236
+ 611n -0.03317
+ 612n -0.02383
+ 613n -0.0145
+ 614n -0.005333
+ 615n 0.003489
+ 616n 0.0118
+ 617n 0.01945
+ 618n 0.0263
+ 619n 0.03223
+ 620n 0.03715
+ 621n 0.04102
+ 622n 0.04382
+ 623n 0.04557
+ 624n 0.04633
+ 625n 0.04621
+ 626n 0.04535
+ 627n 0.04389
+ 628n 0.04203
+ 629n 0.03995
+ 630n 0.03785
+ 631n 0.03592
+ 632n 0.03432
+ 633n 0.03319
+ 634n 0.03263
+ 635n 0.03272
+ 636n 0.03346
+ 637n 0.03482
+ 638n 0.03671
+ 639n 0.03899
+ 640n 0.04148
+ 641n 0.04398
+ 642n 0.04623
+ 643n 0.04798
+ 644n 0.04895
+ 645n 0.0489
+ 646n 0.0476
+ 647n 0.04485
+ 648n 0.0405
+ 649n 0.03446
+ 650n 0.02673
+ 651n 0.01735
+ 652n 0.006465
+ 653n -0.005723
+ 654n -0.01893
+ 655n -0.03281
+ 656n -0.04695
+ 657n -0.06092
+ 658n -0.07425
+ 659n -0.08647
+ 660n -0.0971
+ 661n -0.1057
+ 662n -0.112
+ 663n -0.1155
+ 664n -0.1161
+ 665n -0.1137
+ 666n -0.1082
+ 667n -0.09968
+ 668n -0.08841
+ 669n -0.07466
+ 670n -0.05885
+ 671n -0.04148
+ 672n -0.02312
+ 673n -0.004389
+ 674n 0.01406
+ 675n 0.03159
+ 676n 0.04756
+ 677n 0.06141
+ 678n 0.07261
+ 679n 0.08076
+ 680n 0.08556
+ 681n 0.08683
+ 682n 0.08454
+ 683n 0.07878
+ 684n 0.06978
+ 685n 0.05791
+ 686n 0.04366
+ 687n 0.02759
+ 688n 0.01036
+ 689n -0.007315
+ 690n -0.02471
+ 691n -0.0411
+ 692n -0.0558
+ 693n -0.06817
+ 694n -0.07768
+ 695n -0.08388
+ 696n -0.08646
+ 697n -0.08526
+ 698n -0.08023
+ 699n -0.07149
+ 700n -0.0593
+ 701n -0.04402
+ 702n -0.02615
+ 703n -0.00626
+ 704n 0.01499
+ 705n 0.03692
+ 706n 0.05881
+ 707n 0.07998
+ 708n 0.09976
+ 709n 0.1176
+ 710n 0.1328
+ 711n 0.1452
+ 712n 0.1543
+ 713n 0.16
+ 714n 0.1622
+ 715n 0.1608
+ 716n 0.1561
+ 717n 0.1483
+ 718n 0.1377
+ 719n 0.1246
+ 720n 0.1096
+ 721n 0.0931
+ 722n 0.07552
+ 723n 0.05738
+ 724n 0.03911
+ 725n 0.02115
+ 726n 0.003867
+ 727n -0.01241
+ 728n -0.0274
+ 729n -0.04089
+ 730n -0.05271
+ 731n -0.06274
+ 732n -0.07091
+ 733n -0.0772
+ 734n -0.0816
+ 735n -0.08416
+ 736n -0.08493
+ 737n -0.08399
+ 738n -0.08144
+ 739n -0.07739
+ 740n -0.07197
+ 741n -0.06532
+ 742n -0.0576
+ 743n -0.04898
+ 744n -0.03967
+ 745n -0.02987
+ 746n -0.01982
+ 747n -0.009772
+ 748n 2.685e-06
+ 749n 0.00923
+ 750n 0.01763
+ 751n 0.02494
+ 752n 0.03089
+ 753n 0.03526
+ 754n 0.03786
+ 755n 0.03856
+ 756n 0.03728
+ 757n 0.034
+ 758n 0.0288
+ 759n 0.02182
+ 760n 0.01328
+ 761n 0.003477
+ 762n -0.007228
+ 763n -0.01842
+ 764n -0.02966
+ 765n -0.04046
+ 766n -0.05037
+ 767n -0.05894
+ 768n -0.06575
+ 769n -0.07049
+ 770n -0.07288
+ 771n -0.07277
+ 772n -0.07011
+ 773n -0.06497
+ 774n -0.05752
+ 775n -0.04806
+ 776n -0.03698
+ 777n -0.02474
+ 778n -0.01189
+ 779n 0.0009848
+ 780n 0.01331
+ 781n 0.0245
+ 782n 0.03403
+ 783n 0.04143
+ 784n 0.04634
+ 785n 0.0485
+ 786n 0.04778
+ 787n 0.04418
+ 788n 0.03785
+ 789n 0.02907
+ 790n 0.01821
+ 791n 0.005783
+ 792n -0.007651
+ 793n -0.02147
+ 794n -0.03502
+ 795n -0.04769
+ 796n -0.05887
+ 797n -0.06804
+ 798n -0.07479
+ 799n -0.0788
+ 800n -0.07989
+ 801n -0.07802
+ 802n -0.07328
+ 803n -0.06591
+ 804n -0.05625
+ 805n -0.04475
+ 806n -0.03193
+ 807n -0.01836
+ 808n -0.004625
+ 809n 0.008703
+ 810n 0.02109
+ 811n 0.03209
+ 812n 0.04133
+ 813n 0.04856
+ 814n 0.05366
+ 815n 0.05661
+ 816n 0.05753
+ 817n 0.05668
+ 818n 0.05437
+ 819n 0.05103
+ 820n 0.0471
+ 821n 0.04309
+ 822n 0.03946
+ 823n 0.03666
+ 824n 0.03506
+ 825n 0.03498
+ 826n 0.03659
+ 827n 0.03996
+ 828n 0.04506
+ 829n 0.05172
+ 830n 0.05964
+ 831n 0.06847
+ 832n 0.07773
+ 833n 0.08692
+ 834n 0.0955
+ 835n 0.103
+ 836n 0.1088
+ 837n 0.1126
+ 838n 0.1139
+ 839n 0.1126
+ 840n 0.1086
+ 841n 0.1017
+ 842n 0.0923
+ 843n 0.08049
+ 844n 0.06669
+ 845n 0.05137
+ 846n 0.03506
+ 847n 0.01835
+ 848n 0.001822
+ 849n -0.01393
+ 850n -0.02838
+ 851n -0.04105
+ 852n -0.05156
+ 853n -0.05963
+ 854n -0.06512
+ 855n -0.06798
+ 856n -0.06831
+ 857n -0.0663
+ 858n -0.06225
+ 859n -0.05656
+ 860n -0.04965
+ 861n -0.042
+ 862n -0.03408
+ 863n -0.02637
+ 864n -0.01927
+ 865n -0.01315
+ 866n -0.008269
+ 867n -0.004815
+ 868n -0.002868
+ 869n -0.002406
+ 870n -0.003313
+ 871n -0.005385
+ 872n -0.008347
+ 873n -0.01187
+ 874n -0.01559
+ 875n -0.01914
+ 876n -0.02214
+ 877n -0.02427
+ 878n -0.02525
+ 879n -0.02487
+ 880n -0.02297
+ 881n -0.01953
+ 882n -0.01456
+ 883n -0.008197
+ 884n -0.0006371
+ 885n 0.007851
+ 886n 0.01695
+ 887n 0.02629
+ 888n 0.0355
+ 889n 0.04419
+ 890n 0.05202
+ 891n 0.05864
+ 892n 0.06377
+ 893n 0.06721
+ 894n 0.06878
+ 895n 0.06842
+ 896n 0.06611
+ 897n 0.06193
+ 898n 0.056
+ 899n 0.0485
+ 900n 0.03968
+ 901n 0.02981
+ 902n 0.01918
+ 903n 0.008095
+ 904n -0.003129
+ 905n -0.0142
+ 906n -0.02483
+ 907n -0.03478
+ 908n -0.04383
+ 909n -0.05178
+ 910n -0.0585
+ 911n -0.06387
+ 912n -0.06781
+ 913n -0.07029
+ 914n -0.0713
+ 915n -0.07085
+ 916n -0.06901
+ 917n -0.06584
+ 918n -0.06144
+ 919n -0.05593
+ 920n -0.04946
+ 921n -0.04219
+ 922n -0.03431
+ 923n -0.02601
+ 924n -0.01754
+ 925n -0.009107
+ 926n -0.0009766
+ 927n 0.006601
+ 928n 0.01337
+ 929n 0.0191
+ 930n 0.02355
+ 931n 0.02652
+ 932n 0.02787
+ 933n 0.02747
+ 934n 0.02528
+ 935n 0.0213
+ 936n 0.01562
+ 937n 0.008385
+ 938n -0.0001683
+ 939n -0.009746
+ 940n -0.01999
+ 941n -0.03049
+ 942n -0.0408
+ 943n -0.05045
+ 944n -0.05897
+ 945n -0.06594
+ 946n -0.07093
+ 947n -0.07361
+ 948n -0.07372
+ 949n -0.07109
+ 950n -0.06568
+ 951n -0.05756
+ 952n -0.04689
+ 953n -0.03399
+ 954n -0.01927
+ 955n -0.003211
+ 956n 0.01359
+ 957n 0.03052
+ 958n 0.04693
+ 959n 0.06216
+ 960n 0.07562
+ 961n 0.08674
+ 962n 0.09507
+ 963n 0.1003
+ 964n 0.1021
+ 965n 0.1005
+ 966n 0.09548
+ 967n 0.08732
+ 968n 0.07634
+ 969n 0.06301
+ 970n 0.04789
+ 971n 0.03162
+ 972n 0.01488
+ 973n -0.001617
+ 974n -0.01721
+ 975n -0.03126
+ 976n -0.04324
+ 977n -0.0527
+ 978n -0.05935
+ 979n -0.06301
+ 980n -0.06367
+ 981n -0.06145
+ 982n -0.05662
+ 983n -0.04957
+ 984n -0.04079
+ 985n -0.03087
+ 986n -0.02041
+ 987n -0.01006
+ 988n -0.0004281
+ 989n 0.007901
+ 990n 0.01443
+ 991n 0.01877
+ 992n 0.02063
+ 993n 0.01987
+ 994n 0.01648
+ 995n 0.01059
+ 996n 0.002437
+ 997n -0.007594
+ 998n -0.01905
+ 999n -0.03139
+ 1000n -0.04405
+ 1001n -0.05644
+ 1002n -0.068
+ 1003n -0.0782
+ 1004n -0.08659
+ 1005n -0.09281
+ 1006n -0.09659
+ 1007n -0.0978
+ 1008n -0.09643
+ 1009n -0.09256
+ 1010n -0.08641
+ 1011n -0.07829
+ 1012n -0.06857
+ 1013n -0.0577
+ 1014n -0.04614
+ 1015n -0.03438
+ 1016n -0.02288
+ 1017n -0.01208
+ 1018n -0.002329
+ 1019n 0.006058
+ 1020n 0.01287
+ 1021n 0.01799
+ 1022n 0.02136
+ 1023n 0.02306
+ 1024n 0.02319
+ 1025n 0.02195
+ 1026n 0.01959
+ 1027n 0.01636
+ 1028n 0.01256
+ 1029n 0.008467
+ 1030n 0.004335
+ 1031n 0.0003889
+ 1032n -0.003197
+ 1033n -0.006301
+ 1034n -0.008861
+ 1035n -0.01087
+ 1036n -0.01238
+ 1037n -0.01348
+ 1038n -0.01431
+ 1039n -0.01501
+ 1040n -0.01574
+ 1041n -0.01665
+ 1042n -0.01787
+ 1043n -0.0195
+ 1044n -0.02159
+ 1045n -0.02414
+ 1046n -0.02712
+ 1047n -0.0304
+ 1048n -0.03385
+ 1049n -0.03726
+ 1050n -0.04042
+ 1051n -0.04307
+ 1052n -0.04497
+ 1053n -0.04589
+ 1054n -0.04561
+ 1055n -0.04397
+ 1056n -0.04085
+ 1057n -0.03621
+ 1058n -0.03006
+ 1059n -0.02249
+ 1060n -0.01368
+ 1061n -0.003852
+ 1062n 0.006699
+ 1063n 0.01763
+ 1064n 0.02859
+ 1065n 0.03917
+ 1066n 0.04899
+ 1067n 0.0577
+ 1068n 0.06497
+ 1069n 0.07053
+ 1070n 0.07417
+ 1071n 0.07576
+ 1072n 0.07528
+ 1073n 0.07275
+ 1074n 0.06832
+ 1075n 0.0622
+ 1076n 0.05466
+ 1077n 0.04607
+ 1078n 0.03681
+ 1079n 0.0273
+ 1080n 0.01798
+ 1081n 0.009273
+ 1082n 0.001577
+ 1083n -0.004747
+ 1084n -0.009397
+ 1085n -0.01214
+ 1086n -0.01282
+ 1087n -0.01136
+ 1088n -0.007788
+ 1089n -0.002185
+ 1090n 0.005265
+ 1091n 0.01431
+ 1092n 0.02465
+ 1093n 0.03593
+ 1094n 0.04774
+ 1095n 0.05969
+ 1096n 0.07136
+ 1097n 0.08234
+ 1098n 0.09227
+ 1099n 0.1008
+ 1100n 0.1077
+ 1101n 0.1126
+ 1102n 0.1155
+ 1103n 0.1163
+ 1104n 0.1148
+ 1105n 0.1113
+ 1106n 0.1057
+ 1107n 0.09837
+ 1108n 0.08941
+ 1109n 0.07912
+ 1110n 0.06783
+ 1111n 0.05587
+ 1112n 0.04357
+ 1113n 0.0313
+ 1114n 0.01938
+ 1115n 0.008126
+ 1116n -0.002163
+ 1117n -0.01124
+ 1118n -0.0189
+ 1119n -0.02498
+ 1120n -0.02937
+ 1121n -0.03203
+ 1122n -0.03296
+ 1123n -0.03221
+ 1124n -0.02991
+ 1125n -0.02619
+ 1126n -0.02126
+ 1127n -0.01535
+ 1128n -0.008712
+ 1129n -0.001625
+ 1130n 0.005629
+ 1131n 0.01277
+ 1132n 0.01952
+ 1133n 0.02562
+ 1134n 0.03086
+ 1135n 0.03503
+ 1136n 0.03798
+ 1137n 0.03959
+ 1138n 0.0398
+ 1139n 0.03861
+ 1140n 0.03603
+ 1141n 0.03216
+ 1142n 0.02711
+ 1143n 0.02104
+ 1144n 0.01416
+ 1145n 0.006667
+ 1146n -0.001189
+ 1147n -0.00917
+ 1148n -0.01703
+ 1149n -0.02455
+ 1150n -0.0315
+ 1151n -0.03769
+ 1152n -0.04295
+ 1153n -0.04717
+ 1154n -0.05025
+ 1155n -0.05214
+ 1156n -0.05283
+ 1157n -0.05235
+ 1158n -0.05076
+ 1159n -0.04815
+ 1160n -0.04464
+ 1161n -0.04039
+ 1162n -0.03554
+ 1163n -0.03027
+ 1164n -0.02474
+ 1165n -0.01913
+ 1166n -0.01359
+ 1167n -0.00828
+ 1168n -0.003327
+ 1169n 0.001151
+ 1170n 0.005058
+ 1171n 0.008317
+ 1172n 0.01087
+ 1173n 0.01269
+ 1174n 0.01376
+ 1175n 0.01407
+ 1176n 0.01365
+ 1177n 0.01253
+ 1178n 0.01075
+ 1179n 0.008377
+ 1180n 0.005464
+ 1181n 0.002093
+ 1182n -0.001655
+ 1183n -0.005691
+ 1184n -0.00992
+ 1185n -0.01424
+ 1186n -0.01855
+ 1187n -0.02274
+ 1188n -0.0267
+ 1189n -0.03033
+ 1190n -0.03352
+ 1191n -0.03617
+ 1192n -0.03821
+ 1193n -0.03955
+ 1194n -0.04013
+ 1195n -0.03993
+ 1196n -0.03891
+ 1197n -0.03709
+ 1198n -0.03451
+ 1199n -0.03122
+ 1200n -0.02731
+ 1201n -0.0229
+ 1202n -0.01811
+ 1203n -0.0131
+ 1204n -0.008045
+ 1205n -0.003105
+ 1206n 0.001542
+ 1207n 0.005729
+ 1208n 0.009303
+ 1209n 0.01213
+ 1210n 0.0141
+ 1211n 0.01514
+ 1212n 0.0152
+ 1213n 0.01429
+ 1214n 0.01243
+ 1215n 0.009694
+ 1216n 0.006191
+ 1217n 0.002053
+ 1218n -0.002564
+ 1219n -0.007488
+ 1220n -0.01254
+ 1221n -0.01753
+ 1222n -0.0223
+ 1223n -0.02669
+ 1224n -0.03057
+ 1225n -0.03385
+ 1226n -0.03646
+ 1227n -0.03838
+ 1228n -0.03962
+ 1229n -0.04023
+ 1230n -0.0403
+ 1231n -0.03994
+ 1232n -0.03927
+ 1233n -0.03846
+ 1234n -0.03765
+ 1235n -0.03699
+ 1236n -0.03661
+ 1237n -0.03663
+ 1238n -0.03713
+ 1239n -0.03816
+ 1240n -0.03974
+ 1241n -0.04184
+ 1242n -0.04441
+ 1243n -0.04733
+ 1244n -0.05049
+ 1245n -0.05372
+ 1246n -0.05686
+ 1247n -0.05972
+ 1248n -0.06213
+ 1249n -0.06391
+ 1250n -0.0649
+ 1251n -0.06498
+ 1252n -0.06405
+ 1253n -0.06205
+ 1254n -0.05895
+ 1255n -0.05478
+ 1256n -0.04958
+ 1257n -0.04346
+ 1258n -0.03653
+ 1259n -0.02893
+ 1260n -0.02084
+ 1261n -0.01242
+ 1262n -0.003856
+ 1263n 0.00469
+ 1264n 0.01306
+ 1265n 0.02111
+ 1266n 0.02872
+ 1267n 0.03581
+ 1268n 0.04231
+ 1269n 0.04818
+ 1270n 0.05341
+ 1271n 0.058
+ 1272n 0.062
+ 1273n 0.06543
+ 1274n 0.06834
+ 1275n 0.07078
+ 1276n 0.07279
+ 1277n 0.07443
+ 1278n 0.07571
+ 1279n 0.07666
+ 1280n 0.07728
+ 1281n 0.07755
+ 1282n 0.07747
+ 1283n 0.077
+ 1284n 0.0761
+ 1285n 0.07475
+ 1286n 0.07292
+ 1287n 0.07059
+ 1288n 0.06774
+ 1289n 0.06438
+ 1290n 0.06054
+ 1291n 0.05627
+ 1292n 0.05162
+ 1293n 0.04668
+ 1294n 0.04155
+ 1295n 0.03633
+ 1296n 0.03116
+ 1297n 0.02615
+ 1298n 0.02143
+ 1299n 0.0171
+ 1300n 0.01326
+ 1301n 0.01001
+ 1302n 0.007402
+ 1303n 0.005478
+ 1304n 0.004254
+ 1305n 0.003722
+ 1306n 0.00385
+ 1307n 0.004585
+ 1308n 0.005857
+ 1309n 0.007583
+ 1310n 0.009669
+ 1311n 0.01202
+ 1312n 0.01454
+ 1313n 0.01713
+ 1314n 0.01972
+ 1315n 0.02222
+ 1316n 0.02458
+ 1317n 0.02676
+ 1318n 0.02872
+ 1319n 0.03043
+ 1320n 0.03188
+ 1321n 0.03308
+ 1322n 0.03402
+ 1323n 0.0347
+ 1324n 0.03512
+ 1325n 0.03528
+ 1326n 0.03517
+ 1327n 0.03478
+ 1328n 0.03409
+ 1329n 0.03307
+ 1330n 0.03171
+ 1331n 0.02998
+ 1332n 0.02786
+ 1333n 0.02534
+ 1334n 0.02243
+ 1335n 0.01913
+ 1336n 0.01548
+ 1337n 0.01154
+ 1338n 0.007383
+ 1339n 0.00309
+ 1340n -0.001226
+ 1341n -0.005445
+ 1342n -0.009437
+ 1343n -0.01307
+ 1344n -0.01623
+ 1345n -0.01879
+ 1346n -0.02066
+ 1347n -0.02177
+ 1348n -0.02208
+ 1349n -0.02159
+ 1350n -0.02035
+ 1351n -0.01841
+ 1352n -0.0159
+ 1353n -0.01296
+ 1354n -0.009769
+ 1355n -0.006519
+ 1356n -0.003419
+ 1357n -0.0006812
+ 1358n 0.001494
+ 1359n 0.002923
+ 1360n 0.003453
+ 1361n 0.002967
+ 1362n 0.001394
+ 1363n -0.001287
+ 1364n -0.005045
+ 1365n -0.009797
+ 1366n -0.01541
+ 1367n -0.02171
+ 1368n -0.02848
+ 1369n -0.03549
+ 1370n -0.04248
+ 1371n -0.04921
+ 1372n -0.05543
+ 1373n -0.06092
+ 1374n -0.06549
+ 1375n -0.06902
+ 1376n -0.0714
+ 1377n -0.0726
+ 1378n -0.07264
+ 1379n -0.07158
+ 1380n -0.06955
+ 1381n -0.06672
+ 1382n -0.06325
+ 1383n -0.05938
+ 1384n -0.0553
+ 1385n -0.05122
+ 1386n -0.04733
+ 1387n -0.04378
+ 1388n -0.04069
+ 1389n -0.0381
+ 1390n -0.03603
+ 1391n -0.03444
+ 1392n -0.03323
+ 1393n -0.03226
+ 1394n -0.03135
+ 1395n -0.03031
+ 1396n -0.02892
+ 1397n -0.02697
+ 1398n -0.02429
+ 1399n -0.02071
+ )
.ends quantizer_probe
