* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only if_m10dbm_d
* flat 2 to 40 MHz Gaussian IF, -10 dBm into 50 ohm from a matched 50 ohm source, EMF 141.42 mV rms, 2 us, step 1 ns, seed name record-d
.subckt if_m10dbm_d p n
b1 p n v=pwl(min(time, 1999n),
+ 0n, -0.126,
+ 1n, -0.1309,
+ 2n, -0.1344,
+ 3n, -0.1361,
+ 4n, -0.1355,
+ 5n, -0.1321,
+ 6n, -0.1258,
+ 7n, -0.1165,
+ 8n, -0.1043,
+ 9n, -0.08929,
+ 10n, -0.07206,
+ 11n, -0.05312,
+ 12n, -0.03318,
+ 13n, -0.01305,
+ 14n, 0.006402,
+ 15n, 0.0243,
+ 16n, 0.03981,
+ 17n, 0.05217,
+ 18n, 0.06075,
+ 19n, 0.06512,
+ 20n, 0.06501,
+ 21n, 0.06043,
+ 22n, 0.05161,
+ 23n, 0.03902,
+ 24n, 0.02335,
+ 25n, 0.005502,
+ 26n, -0.01347,
+ 27n, -0.03242,
+ 28n, -0.05015,
+ 29n, -0.06547,
+ 30n, -0.07727,
+ 31n, -0.08461,
+ 32n, -0.08671,
+ 33n, -0.08309,
+ 34n, -0.07349,
+ 35n, -0.058,
+ 36n, -0.03701,
+ 37n, -0.01118,
+ 38n, 0.01853,
+ 39n, 0.05096,
+ 40n, 0.08476,
+ 41n, 0.1185,
+ 42n, 0.1507,
+ 43n, 0.1799,
+ 44n, 0.2048,
+ 45n, 0.2242,
+ 46n, 0.2375,
+ 47n, 0.2438,
+ 48n, 0.2431,
+ 49n, 0.2353,
+ 50n, 0.221,
+ 51n, 0.2009,
+ 52n, 0.1761,
+ 53n, 0.1478,
+ 54n, 0.1175,
+ 55n, 0.08677,
+ 56n, 0.05708,
+ 57n, 0.02993,
+ 58n, 0.006649,
+ 59n, -0.01167,
+ 60n, -0.02421,
+ 61n, -0.03045,
+ 62n, -0.03025,
+ 63n, -0.02379,
+ 64n, -0.0116,
+ 65n, 0.005449,
+ 66n, 0.02626,
+ 67n, 0.04951,
+ 68n, 0.07376,
+ 69n, 0.09749,
+ 70n, 0.1192,
+ 71n, 0.1376,
+ 72n, 0.1514,
+ 73n, 0.1597,
+ 74n, 0.1617,
+ 75n, 0.1573,
+ 76n, 0.1463,
+ 77n, 0.1291,
+ 78n, 0.1063,
+ 79n, 0.07897,
+ 80n, 0.04815,
+ 81n, 0.01521,
+ 82n, -0.01841,
+ 83n, -0.05125,
+ 84n, -0.08189,
+ 85n, -0.109,
+ 86n, -0.1316,
+ 87n, -0.1486,
+ 88n, -0.1595,
+ 89n, -0.1639,
+ 90n, -0.1618,
+ 91n, -0.1534,
+ 92n, -0.1393,
+ 93n, -0.1201,
+ 94n, -0.0967,
+ 95n, -0.07019,
+ 96n, -0.04162,
+ 97n, -0.01207,
+ 98n, 0.01743,
+ 99n, 0.04595,
+ 100n, 0.07271,
+ 101n, 0.09709,
+ 102n, 0.1187,
+ 103n, 0.1372,
+ 104n, 0.1526,
+ 105n, 0.1651,
+ 106n, 0.1747,
+ 107n, 0.182,
+ 108n, 0.1873,
+ 109n, 0.191,
+ 110n, 0.1935,
+ 111n, 0.1951,
+ 112n, 0.196,
+ 113n, 0.1964,
+ 114n, 0.1962,
+ 115n, 0.1953,
+ 116n, 0.1935,
+ 117n, 0.1904,
+ 118n, 0.1856,
+ 119n, 0.1787,
+ 120n, 0.1693,
+ 121n, 0.1571,
+ 122n, 0.1418,
+ 123n, 0.1232,
+ 124n, 0.1015,
+ 125n, 0.07688,
+ 126n, 0.0497,
+ 127n, 0.02059,
+ 128n, -0.009706,
+ 129n, -0.04031,
+ 130n, -0.07022,
+ 131n, -0.09843,
+ 132n, -0.1239,
+ 133n, -0.1457,
+ 134n, -0.1629,
+ 135n, -0.1749,
+ 136n, -0.1812,
+ 137n, -0.1815,
+ 138n, -0.1758,
+ 139n, -0.1645,
+ 140n, -0.1482,
+ 141n, -0.1275,
+ 142n, -0.1035,
+ 143n, -0.0775,
+ 144n, -0.05065,
+ 145n, -0.02434,
+ 146n, 0.00011,
+ 147n, 0.02146,
+ 148n, 0.0386,
+ 149n, 0.05064,
+ 150n, 0.05691,
+ 151n, 0.05704,
+ 152n, 0.05093,
+ 153n, 0.03881,
+ 154n, 0.02118,
+ 155n, -0.001172,
+ 156n, -0.02725,
+ 157n, -0.05587,
+ 158n, -0.08571,
+ 159n, -0.1154,
+ 160n, -0.1436,
+ 161n, -0.1691,
+ 162n, -0.1906,
+ 163n, -0.2072,
+ 164n, -0.2182,
+ 165n, -0.223,
+ 166n, -0.2215,
+ 167n, -0.2138,
+ 168n, -0.2002,
+ 169n, -0.1813,
+ 170n, -0.1579,
+ 171n, -0.1311,
+ 172n, -0.1019,
+ 173n, -0.07157,
+ 174n, -0.04133,
+ 175n, -0.01234,
+ 176n, 0.01432,
+ 177n, 0.03769,
+ 178n, 0.05697,
+ 179n, 0.07157,
+ 180n, 0.0811,
+ 181n, 0.08539,
+ 182n, 0.08446,
+ 183n, 0.07856,
+ 184n, 0.06809,
+ 185n, 0.0536,
+ 186n, 0.03577,
+ 187n, 0.01534,
+ 188n, -0.006903,
+ 189n, -0.03014,
+ 190n, -0.0536,
+ 191n, -0.07655,
+ 192n, -0.09832,
+ 193n, -0.1183,
+ 194n, -0.1361,
+ 195n, -0.1514,
+ 196n, -0.1637,
+ 197n, -0.1731,
+ 198n, -0.1793,
+ 199n, -0.1825,
+ 200n, -0.1827,
+ 201n, -0.1801,
+ 202n, -0.1748,
+ 203n, -0.1671,
+ 204n, -0.1573,
+ 205n, -0.1455,
+ 206n, -0.1322,
+ 207n, -0.1176,
+ 208n, -0.1019,
+ 209n, -0.08556,
+ 210n, -0.06875,
+ 211n, -0.05178,
+ 212n, -0.03492,
+ 213n, -0.01842,
+ 214n, -0.002518,
+ 215n, 0.01258,
+ 216n, 0.02671,
+ 217n, 0.03972,
+ 218n, 0.05154,
+ 219n, 0.06211,
+ 220n, 0.07145,
+ 221n, 0.07963,
+ 222n, 0.08677,
+ 223n, 0.09303,
+ 224n, 0.09862,
+ 225n, 0.1038,
+ 226n, 0.1088,
+ 227n, 0.1138,
+ 228n, 0.1191,
+ 229n, 0.1249,
+ 230n, 0.1312,
+ 231n, 0.1382,
+ 232n, 0.1458,
+ 233n, 0.1539,
+ 234n, 0.1621,
+ 235n, 0.1703,
+ 236n, 0.178,
+ 237n, 0.1846,
+ 238n, 0.1898,
+ 239n, 0.1929,
+ 240n, 0.1934,
+ 241n, 0.1908,
+ 242n, 0.1848,
+ 243n, 0.1751,
+ 244n, 0.1615,
+ 245n, 0.1441,
+ 246n, 0.1231,
+ 247n, 0.09894,
+ 248n, 0.07226,
+ 249n, 0.04385,
+ 250n, 0.01466,
+ 251n, -0.01425,
+ 252n, -0.04171,
+ 253n, -0.06657,
+ 254n, -0.08767,
+ 255n, -0.104,
+ 256n, -0.1145,
+ 257n, -0.1186,
+ 258n, -0.1159,
+ 259n, -0.106,
+ 260n, -0.08909,
+ 261n, -0.06566,
+ 262n, -0.03642,
+ 263n, -0.002388,
+ 264n, 0.03513,
+ 265n, 0.07463,
+ 266n, 0.1145,
+ 267n, 0.1529,
+ 268n, 0.1881,
+ 269n, 0.2185,
+ 270n, 0.2426,
+ 271n, 0.2589,
+ 272n, 0.2665,
+ 273n, 0.2647,
+ 274n, 0.253,
+ 275n, 0.2316,
+ 276n, 0.2009,
+ 277n, 0.1617,
+ 278n, 0.1152,
+ 279n, 0.06268,
+ 280n, 0.005982,
+ 281n, -0.05311,
+ 282n, -0.1127,
+ 283n, -0.1707,
+ 284n, -0.2255,
+ 285n, -0.2753,
+ 286n, -0.3186,
+ 287n, -0.3542,
+ 288n, -0.3813,
+ 289n, -0.3994,
+ 290n, -0.4083,
+ 291n, -0.4082,
+ 292n, -0.3997,
+ 293n, -0.3835,
+ 294n, -0.3607,
+ 295n, -0.3326,
+ 296n, -0.3004,
+ 297n, -0.2656,
+ 298n, -0.2295,
+ 299n, -0.1935,
+ 300n, -0.1586,
+ 301n, -0.1258,
+ 302n, -0.09587,
+ 303n, -0.06927,
+ 304n, -0.04627,
+ 305n, -0.02693,
+ 306n, -0.01106,
+ 307n, 0.00168,
+ 308n, 0.01176,
+ 309n, 0.01973,
+ 310n, 0.02618,
+ 311n, 0.03169,
+ 312n, 0.03677,
+ 313n, 0.04182,
+ 314n, 0.04714,
+ 315n, 0.05285,
+ 316n, 0.05892,
+ 317n, 0.06515,
+ 318n, 0.07123,
+ 319n, 0.07671,
+ 320n, 0.08105,
+ 321n, 0.08368,
+ 322n, 0.08402,
+ 323n, 0.08155,
+ 324n, 0.07581,
+ 325n, 0.06649,
+ 326n, 0.05343,
+ 327n, 0.03667,
+ 328n, 0.01641,
+ 329n, -0.006914,
+ 330n, -0.0327,
+ 331n, -0.06018,
+ 332n, -0.08844,
+ 333n, -0.1165,
+ 334n, -0.1432,
+ 335n, -0.1676,
+ 336n, -0.1885,
+ 337n, -0.2052,
+ 338n, -0.2168,
+ 339n, -0.2227,
+ 340n, -0.2225,
+ 341n, -0.216,
+ 342n, -0.2034,
+ 343n, -0.1849,
+ 344n, -0.1611,
+ 345n, -0.1327,
+ 346n, -0.1006,
+ 347n, -0.06596,
+ 348n, -0.0298,
+ 349n, 0.006675,
+ 350n, 0.0423,
+ 351n, 0.07599,
+ 352n, 0.1067,
+ 353n, 0.1336,
+ 354n, 0.1561,
+ 355n, 0.1735,
+ 356n, 0.1855,
+ 357n, 0.1922,
+ 358n, 0.1935,
+ 359n, 0.1898,
+ 360n, 0.1816,
+ 361n, 0.1693,
+ 362n, 0.1537,
+ 363n, 0.1356,
+ 364n, 0.1158,
+ 365n, 0.09502,
+ 366n, 0.07409,
+ 367n, 0.05372,
+ 368n, 0.03455,
+ 369n, 0.01711,
+ 370n, 0.001832,
+ 371n, -0.01098,
+ 372n, -0.02112,
+ 373n, -0.02852,
+ 374n, -0.03319,
+ 375n, -0.03525,
+ 376n, -0.0349,
+ 377n, -0.03237,
+ 378n, -0.02795,
+ 379n, -0.02197,
+ 380n, -0.01474,
+ 381n, -0.006581,
+ 382n, 0.00222,
+ 383n, 0.01139,
+ 384n, 0.02071,
+ 385n, 0.02999,
+ 386n, 0.03907,
+ 387n, 0.04786,
+ 388n, 0.05629,
+ 389n, 0.06434,
+ 390n, 0.07201,
+ 391n, 0.07934,
+ 392n, 0.08636,
+ 393n, 0.09313,
+ 394n, 0.09972,
+ 395n, 0.1062,
+ 396n, 0.1126,
+ 397n, 0.1189,
+ 398n, 0.1252,
+ 399n, 0.1315,
+ 400n, 0.1377,
+ 401n, 0.1438,
+ 402n, 0.1497,
+ 403n, 0.1552,
+ 404n, 0.1603,
+ 405n, 0.1647,
+ 406n, 0.1682,
+ 407n, 0.1708,
+ 408n, 0.1722,
+ 409n, 0.1722,
+ 410n, 0.1706,
+ 411n, 0.1674,
+ 412n, 0.1624,
+ 413n, 0.1555,
+ 414n, 0.1469,
+ 415n, 0.1365,
+ 416n, 0.1246,
+ 417n, 0.1113,
+ 418n, 0.09685,
+ 419n, 0.0817,
+ 420n, 0.0662,
+ 421n, 0.05081,
+ 422n, 0.03601,
+ 423n, 0.02228,
+ 424n, 0.0101,
+ 425n, -0.0001011,
+ 426n, -0.00792,
+ 427n, -0.01305,
+ 428n, -0.01527,
+ 429n, -0.01446,
+ 430n, -0.01065,
+ 431n, -0.003979,
+ 432n, 0.005296,
+ 433n, 0.01678,
+ 434n, 0.02996,
+ 435n, 0.04425,
+ 436n, 0.05899,
+ 437n, 0.07346,
+ 438n, 0.08696,
+ 439n, 0.0988,
+ 440n, 0.1083,
+ 441n, 0.115,
+ 442n, 0.1185,
+ 443n, 0.1184,
+ 444n, 0.1146,
+ 445n, 0.1072,
+ 446n, 0.09638,
+ 447n, 0.08253,
+ 448n, 0.06617,
+ 449n, 0.04793,
+ 450n, 0.02855,
+ 451n, 0.008832,
+ 452n, -0.01043,
+ 453n, -0.02844,
+ 454n, -0.0445,
+ 455n, -0.05798,
+ 456n, -0.0684,
+ 457n, -0.07545,
+ 458n, -0.07898,
+ 459n, -0.07903,
+ 460n, -0.07583,
+ 461n, -0.06975,
+ 462n, -0.06135,
+ 463n, -0.05126,
+ 464n, -0.04022,
+ 465n, -0.02899,
+ 466n, -0.01833,
+ 467n, -0.008953,
+ 468n, -0.001466,
+ 469n, 0.003646,
+ 470n, 0.006053,
+ 471n, 0.005604,
+ 472n, 0.002334,
+ 473n, -0.003541,
+ 474n, -0.01163,
+ 475n, -0.0214,
+ 476n, -0.0322,
+ 477n, -0.04331,
+ 478n, -0.05396,
+ 479n, -0.06341,
+ 480n, -0.07099,
+ 481n, -0.07611,
+ 482n, -0.07835,
+ 483n, -0.07743,
+ 484n, -0.07329,
+ 485n, -0.06605,
+ 486n, -0.05602,
+ 487n, -0.04368,
+ 488n, -0.02968,
+ 489n, -0.01475,
+ 490n, 0.0002784,
+ 491n, 0.01459,
+ 492n, 0.0274,
+ 493n, 0.03798,
+ 494n, 0.04576,
+ 495n, 0.05032,
+ 496n, 0.05146,
+ 497n, 0.04916,
+ 498n, 0.04363,
+ 499n, 0.03529,
+ 500n, 0.02473,
+ 501n, 0.01269,
+ 502n, 1.496e-05,
+ 503n, -0.0124,
+ 504n, -0.02369,
+ 505n, -0.03304,
+ 506n, -0.03976,
+ 507n, -0.04334,
+ 508n, -0.04351,
+ 509n, -0.0402,
+ 510n, -0.03365,
+ 511n, -0.02431,
+ 512n, -0.01291,
+ 513n, -0.0003761,
+ 514n, 0.0122,
+ 515n, 0.02363,
+ 516n, 0.03266,
+ 517n, 0.03811,
+ 518n, 0.03889,
+ 519n, 0.03406,
+ 520n, 0.02297,
+ 521n, 0.00523,
+ 522n, -0.0192,
+ 523n, -0.05003,
+ 524n, -0.08657,
+ 525n, -0.1278,
+ 526n, -0.1725,
+ 527n, -0.2191,
+ 528n, -0.2657,
+ 529n, -0.3106,
+ 530n, -0.3519,
+ 531n, -0.3878,
+ 532n, -0.4166,
+ 533n, -0.437,
+ 534n, -0.4478,
+ 535n, -0.4484,
+ 536n, -0.4383,
+ 537n, -0.4178,
+ 538n, -0.3874,
+ 539n, -0.3481,
+ 540n, -0.3011,
+ 541n, -0.248,
+ 542n, -0.1908,
+ 543n, -0.1314,
+ 544n, -0.07174,
+ 545n, -0.01394,
+ 546n, 0.04021,
+ 547n, 0.08906,
+ 548n, 0.1313,
+ 549n, 0.1659,
+ 550n, 0.1922,
+ 551n, 0.21,
+ 552n, 0.2195,
+ 553n, 0.2212,
+ 554n, 0.2159,
+ 555n, 0.2047,
+ 556n, 0.1889,
+ 557n, 0.17,
+ 558n, 0.1493,
+ 559n, 0.1281,
+ 560n, 0.1079,
+ 561n, 0.08948,
+ 562n, 0.07378,
+ 563n, 0.06127,
+ 564n, 0.05217,
+ 565n, 0.0464,
+ 566n, 0.04358,
+ 567n, 0.04311,
+ 568n, 0.04418,
+ 569n, 0.04587,
+ 570n, 0.04717,
+ 571n, 0.0471,
+ 572n, 0.04475,
+ 573n, 0.03936,
+ 574n, 0.03038,
+ 575n, 0.0175,
+ 576n, 0.0006872,
+ 577n, -0.01981,
+ 578n, -0.04347,
+ 579n, -0.06949,
+ 580n, -0.09688,
+ 581n, -0.1245,
+ 582n, -0.151,
+ 583n, -0.1752,
+ 584n, -0.1957,
+ 585n, -0.2115,
+ 586n, -0.2215,
+ 587n, -0.2251,
+ 588n, -0.2218,
+ 589n, -0.2115,
+ 590n, -0.1943,
+ 591n, -0.1708,
+ 592n, -0.1417,
+ 593n, -0.1081,
+ 594n, -0.07133,
+ 595n, -0.03272,
+ 596n, 0.006198,
+ 597n, 0.04393,
+ 598n, 0.07904,
+ 599n, 0.1102,
+ 600n, 0.1363,
+ 601n, 0.1566,
+ 602n, 0.1703,
+ 603n, 0.1772,
+ 604n, 0.1773,
+ 605n, 0.171,
+ 606n, 0.1587,
+ 607n, 0.1414,
+ 608n, 0.1201,
+ 609n, 0.09586,
+ 610n, 0.06993,
+ 611n, 0.04353,
+ 612n, 0.01784,
+ 613n, -0.006051,
+ 614n, -0.02722,
+ 615n, -0.04494,
+ 616n, -0.05867,
+ 617n, -0.06811,
+ 618n, -0.07319,
+ 619n, -0.07406,
+ 620n, -0.07104,
+ 621n, -0.06465,
+ 622n, -0.05553,
+ 623n, -0.04439,
+ 624n, -0.032,
+ 625n, -0.01915,
+ 626n, -0.006581,
+ 627n, 0.005041,
+ 628n, 0.01513,
+ 629n, 0.02323,
+ 630n, 0.02899,
+ 631n, 0.03222,
+ 632n, 0.03283,
+ 633n, 0.03086,
+ 634n, 0.02648,
+ 635n, 0.0199,
+ 636n, 0.01143,
+ 637n, 0.001418,
+ 638n, -0.009777,
+ 639n, -0.02178,
+ 640n, -0.03421,
+ 641n, -0.04673,
+ 642n, -0.059,
+ 643n, -0.07073,
+ 644n, -0.08163,
+ 645n, -0.09147,
+ 646n, -0.09999,
+ 647n, -0.107,
+ 648n, -0.1122,
+ 649n, -0.1155,
+ 650n, -0.1166,
+ 651n, -0.1153,
+ 652n, -0.1115,
+ 653n, -0.1049,
+ 654n, -0.09545,
+ 655n, -0.08303,
+ 656n, -0.06764,
+ 657n, -0.04934,
+ 658n, -0.02829,
+ 659n, -0.004767,
+ 660n, 0.02084,
+ 661n, 0.04803,
+ 662n, 0.07618,
+ 663n, 0.1046,
+ 664n, 0.1324,
+ 665n, 0.1589,
+ 666n, 0.1831,
+ 667n, 0.2041,
+ 668n, 0.2212,
+ 669n, 0.2337,
+ 670n, 0.2411,
+ 671n, 0.2428,
+ 672n, 0.2388,
+ 673n, 0.2291,
+ 674n, 0.2139,
+ 675n, 0.1938,
+ 676n, 0.1695,
+ 677n, 0.1421,
+ 678n, 0.1125,
+ 679n, 0.0821,
+ 680n, 0.05223,
+ 681n, 0.02427,
+ 682n, -0.000456,
+ 683n, -0.0207,
+ 684n, -0.03537,
+ 685n, -0.04359,
+ 686n, -0.04473,
+ 687n, -0.03845,
+ 688n, -0.0247,
+ 689n, -0.003767,
+ 690n, 0.02377,
+ 691n, 0.05703,
+ 692n, 0.0949,
+ 693n, 0.136,
+ 694n, 0.179,
+ 695n, 0.2221,
+ 696n, 0.2639,
+ 697n, 0.3027,
+ 698n, 0.3371,
+ 699n, 0.3659,
+ 700n, 0.388,
+ 701n, 0.4027,
+ 702n, 0.4093,
+ 703n, 0.4078,
+ 704n, 0.3983,
+ 705n, 0.3812,
+ 706n, 0.3571,
+ 707n, 0.3271,
+ 708n, 0.2923,
+ 709n, 0.254,
+ 710n, 0.2134,
+ 711n, 0.1721,
+ 712n, 0.1313,
+ 713n, 0.09236,
+ 714n, 0.0564,
+ 715n, 0.02441,
+ 716n, -0.002851,
+ 717n, -0.02482,
+ 718n, -0.04119,
+ 719n, -0.05186,
+ 720n, -0.05698,
+ 721n, -0.05686,
+ 722n, -0.05205,
+ 723n, -0.0432,
+ 724n, -0.0311,
+ 725n, -0.0166,
+ 726n, -0.000614,
+ 727n, 0.01596,
+ 728n, 0.03222,
+ 729n, 0.04736,
+ 730n, 0.06062,
+ 731n, 0.07134,
+ 732n, 0.07899,
+ 733n, 0.08314,
+ 734n, 0.08351,
+ 735n, 0.07993,
+ 736n, 0.07236,
+ 737n, 0.06089,
+ 738n, 0.04571,
+ 739n, 0.0271,
+ 740n, 0.005465,
+ 741n, -0.01874,
+ 742n, -0.04499,
+ 743n, -0.0727,
+ 744n, -0.1012,
+ 745n, -0.13,
+ 746n, -0.1582,
+ 747n, -0.1854,
+ 748n, -0.2109,
+ 749n, -0.234,
+ 750n, -0.2543,
+ 751n, -0.2714,
+ 752n, -0.2848,
+ 753n, -0.2944,
+ 754n, -0.3,
+ 755n, -0.3016,
+ 756n, -0.2993,
+ 757n, -0.2933,
+ 758n, -0.2841,
+ 759n, -0.2721,
+ 760n, -0.2579,
+ 761n, -0.242,
+ 762n, -0.2252,
+ 763n, -0.2081,
+ 764n, -0.1914,
+ 765n, -0.1757,
+ 766n, -0.1614,
+ 767n, -0.149,
+ 768n, -0.1387,
+ 769n, -0.1305,
+ 770n, -0.1245,
+ 771n, -0.1203,
+ 772n, -0.1175,
+ 773n, -0.1156,
+ 774n, -0.114,
+ 775n, -0.1119,
+ 776n, -0.1085,
+ 777n, -0.1032,
+ 778n, -0.09521,
+ 779n, -0.08403,
+ 780n, -0.06925,
+ 781n, -0.05068,
+ 782n, -0.02836,
+ 783n, -0.002559,
+ 784n, 0.02619,
+ 785n, 0.05712,
+ 786n, 0.08923,
+ 787n, 0.1214,
+ 788n, 0.1522,
+ 789n, 0.1804,
+ 790n, 0.2045,
+ 791n, 0.2232,
+ 792n, 0.2354,
+ 793n, 0.2401,
+ 794n, 0.2365,
+ 795n, 0.2243,
+ 796n, 0.2034,
+ 797n, 0.1741,
+ 798n, 0.1371,
+ 799n, 0.09346,
+ 800n, 0.04458,
+ 801n, -0.007939,
+ 802n, -0.06227,
+ 803n, -0.1165,
+ 804n, -0.1686,
+ 805n, -0.2167,
+ 806n, -0.259,
+ 807n, -0.294,
+ 808n, -0.3205,
+ 809n, -0.3377,
+ 810n, -0.3451,
+ 811n, -0.3428,
+ 812n, -0.3311,
+ 813n, -0.3109,
+ 814n, -0.2834,
+ 815n, -0.2502,
+ 816n, -0.2129,
+ 817n, -0.1735,
+ 818n, -0.1338,
+ 819n, -0.09573,
+ 820n, -0.06099,
+ 821n, -0.03104,
+ 822n, -0.007045,
+ 823n, 0.0102,
+ 824n, 0.0203,
+ 825n, 0.02327,
+ 826n, 0.01952,
+ 827n, 0.009842,
+ 828n, -0.00467,
+ 829n, -0.02266,
+ 830n, -0.04263,
+ 831n, -0.06299,
+ 832n, -0.08217,
+ 833n, -0.09874,
+ 834n, -0.1115,
+ 835n, -0.1193,
+ 836n, -0.1218,
+ 837n, -0.1185,
+ 838n, -0.1095,
+ 839n, -0.0955,
+ 840n, -0.07715,
+ 841n, -0.05564,
+ 842n, -0.0323,
+ 843n, -0.008637,
+ 844n, 0.01381,
+ 845n, 0.03352,
+ 846n, 0.04913,
+ 847n, 0.05948,
+ 848n, 0.0637,
+ 849n, 0.06126,
+ 850n, 0.05201,
+ 851n, 0.03621,
+ 852n, 0.01447,
+ 853n, -0.01222,
+ 854n, -0.0426,
+ 855n, -0.07515,
+ 856n, -0.1082,
+ 857n, -0.1402,
+ 858n, -0.1693,
+ 859n, -0.194,
+ 860n, -0.2132,
+ 861n, -0.2256,
+ 862n, -0.2308,
+ 863n, -0.2284,
+ 864n, -0.2185,
+ 865n, -0.2017,
+ 866n, -0.1788,
+ 867n, -0.1508,
+ 868n, -0.1193,
+ 869n, -0.08565,
+ 870n, -0.05149,
+ 871n, -0.01831,
+ 872n, 0.01249,
+ 873n, 0.03974,
+ 874n, 0.06255,
+ 875n, 0.08036,
+ 876n, 0.09297,
+ 877n, 0.1006,
+ 878n, 0.1036,
+ 879n, 0.103,
+ 880n, 0.09982,
+ 881n, 0.09528,
+ 882n, 0.09075,
+ 883n, 0.08759,
+ 884n, 0.08705,
+ 885n, 0.09018,
+ 886n, 0.09779,
+ 887n, 0.1104,
+ 888n, 0.128,
+ 889n, 0.1504,
+ 890n, 0.1769,
+ 891n, 0.2064,
+ 892n, 0.2377,
+ 893n, 0.2692,
+ 894n, 0.2991,
+ 895n, 0.3257,
+ 896n, 0.3473,
+ 897n, 0.3624,
+ 898n, 0.3697,
+ 899n, 0.3683,
+ 900n, 0.3577,
+ 901n, 0.3379,
+ 902n, 0.3093,
+ 903n, 0.2728,
+ 904n, 0.2299,
+ 905n, 0.1822,
+ 906n, 0.1319,
+ 907n, 0.08114,
+ 908n, 0.03229,
+ 909n, -0.01234,
+ 910n, -0.05063,
+ 911n, -0.08072,
+ 912n, -0.1011,
+ 913n, -0.1108,
+ 914n, -0.1093,
+ 915n, -0.0967,
+ 916n, -0.07357,
+ 917n, -0.04109,
+ 918n, -0.0009041,
+ 919n, 0.04494,
+ 920n, 0.09409,
+ 921n, 0.144,
+ 922n, 0.1922,
+ 923n, 0.236,
+ 924n, 0.2733,
+ 925n, 0.3019,
+ 926n, 0.3204,
+ 927n, 0.3277,
+ 928n, 0.3234,
+ 929n, 0.3074,
+ 930n, 0.2805,
+ 931n, 0.2438,
+ 932n, 0.1989,
+ 933n, 0.1481,
+ 934n, 0.09347,
+ 935n, 0.03764,
+ 936n, -0.01689,
+ 937n, -0.06768,
+ 938n, -0.1125,
+ 939n, -0.1495,
+ 940n, -0.1771,
+ 941n, -0.1942,
+ 942n, -0.2005,
+ 943n, -0.196,
+ 944n, -0.1811,
+ 945n, -0.1569,
+ 946n, -0.1249,
+ 947n, -0.08687,
+ 948n, -0.04481,
+ 949n, -0.0009152,
+ 950n, 0.04264,
+ 951n, 0.08374,
+ 952n, 0.1205,
+ 953n, 0.1512,
+ 954n, 0.1745,
+ 955n, 0.1895,
+ 956n, 0.1958,
+ 957n, 0.1932,
+ 958n, 0.182,
+ 959n, 0.163,
+ 960n, 0.1371,
+ 961n, 0.1055,
+ 962n, 0.06975,
+ 963n, 0.03132,
+ 964n, -0.008265,
+ 965n, -0.04752,
+ 966n, -0.0851,
+ 967n, -0.1198,
+ 968n, -0.1508,
+ 969n, -0.1772,
+ 970n, -0.1987,
+ 971n, -0.2151,
+ 972n, -0.2263,
+ 973n, -0.2326,
+ 974n, -0.2344,
+ 975n, -0.232,
+ 976n, -0.2262,
+ 977n, -0.2173,
+ 978n, -0.206,
+ 979n, -0.1927,
+ 980n, -0.1779,
+ 981n, -0.1618,
+ 982n, -0.1446,
+ 983n, -0.1265,
+ 984n, -0.1076,
+ 985n, -0.08789,
+ 986n, -0.06738,
+ 987n, -0.04614,
+ 988n, -0.02425,
+ 989n, -0.001885,
+ 990n, 0.02069,
+ 991n, 0.04312,
+ 992n, 0.06493,
+ 993n, 0.08554,
+ 994n, 0.1043,
+ 995n, 0.1207,
+ 996n, 0.1338,
+ 997n, 0.1431,
+ 998n, 0.1481,
+ 999n, 0.1484,
+ 1000n, 0.1437,
+ 1001n, 0.1339,
+ 1002n, 0.1194,
+ 1003n, 0.1006,
+ 1004n, 0.07816,
+ 1005n, 0.05305,
+ 1006n, 0.0264,
+ 1007n, -0.0005083,
+ 1008n, -0.0263,
+ 1009n, -0.04958,
+ 1010n, -0.06898,
+ 1011n, -0.08327,
+ 1012n, -0.0914,
+ 1013n, -0.09257,
+ 1014n, -0.08628,
+ 1015n, -0.0724,
+ 1016n, -0.05113,
+ 1017n, -0.02308,
+ 1018n, 0.01081,
+ 1019n, 0.04926,
+ 1020n, 0.09075,
+ 1021n, 0.1335,
+ 1022n, 0.1757,
+ 1023n, 0.2154,
+ 1024n, 0.2508,
+ 1025n, 0.2801,
+ 1026n, 0.3019,
+ 1027n, 0.3151,
+ 1028n, 0.3188,
+ 1029n, 0.3127,
+ 1030n, 0.2968,
+ 1031n, 0.2715,
+ 1032n, 0.2378,
+ 1033n, 0.1968,
+ 1034n, 0.1501,
+ 1035n, 0.09959,
+ 1036n, 0.04707,
+ 1037n, -0.005435,
+ 1038n, -0.05599,
+ 1039n, -0.1028,
+ 1040n, -0.1442,
+ 1041n, -0.179,
+ 1042n, -0.2062,
+ 1043n, -0.2251,
+ 1044n, -0.2357,
+ 1045n, -0.238,
+ 1046n, -0.2328,
+ 1047n, -0.2208,
+ 1048n, -0.2032,
+ 1049n, -0.1814,
+ 1050n, -0.1569,
+ 1051n, -0.1311,
+ 1052n, -0.1056,
+ 1053n, -0.08155,
+ 1054n, -0.06023,
+ 1055n, -0.04248,
+ 1056n, -0.02891,
+ 1057n, -0.01981,
+ 1058n, -0.01516,
+ 1059n, -0.01466,
+ 1060n, -0.01773,
+ 1061n, -0.02358,
+ 1062n, -0.03128,
+ 1063n, -0.03977,
+ 1064n, -0.04801,
+ 1065n, -0.05497,
+ 1066n, -0.05975,
+ 1067n, -0.06162,
+ 1068n, -0.06005,
+ 1069n, -0.05476,
+ 1070n, -0.04574,
+ 1071n, -0.03323,
+ 1072n, -0.01772,
+ 1073n, 8.857e-05,
+ 1074n, 0.01931,
+ 1075n, 0.03896,
+ 1076n, 0.05796,
+ 1077n, 0.07527,
+ 1078n, 0.08989,
+ 1079n, 0.1009,
+ 1080n, 0.1077,
+ 1081n, 0.1097,
+ 1082n, 0.1067,
+ 1083n, 0.09869,
+ 1084n, 0.08586,
+ 1085n, 0.0687,
+ 1086n, 0.0479,
+ 1087n, 0.02429,
+ 1088n, -0.001161,
+ 1089n, -0.02744,
+ 1090n, -0.05352,
+ 1091n, -0.07841,
+ 1092n, -0.1013,
+ 1093n, -0.1213,
+ 1094n, -0.138,
+ 1095n, -0.151,
+ 1096n, -0.1602,
+ 1097n, -0.1656,
+ 1098n, -0.1676,
+ 1099n, -0.1666,
+ 1100n, -0.1631,
+ 1101n, -0.158,
+ 1102n, -0.1519,
+ 1103n, -0.1456,
+ 1104n, -0.1398,
+ 1105n, -0.1351,
+ 1106n, -0.1321,
+ 1107n, -0.1311,
+ 1108n, -0.1323,
+ 1109n, -0.1356,
+ 1110n, -0.141,
+ 1111n, -0.148,
+ 1112n, -0.1562,
+ 1113n, -0.1651,
+ 1114n, -0.1739,
+ 1115n, -0.1821,
+ 1116n, -0.1889,
+ 1117n, -0.1937,
+ 1118n, -0.1961,
+ 1119n, -0.1957,
+ 1120n, -0.1921,
+ 1121n, -0.1854,
+ 1122n, -0.1756,
+ 1123n, -0.163,
+ 1124n, -0.1479,
+ 1125n, -0.1309,
+ 1126n, -0.1125,
+ 1127n, -0.09346,
+ 1128n, -0.07443,
+ 1129n, -0.05607,
+ 1130n, -0.03898,
+ 1131n, -0.02368,
+ 1132n, -0.0106,
+ 1133n, -1.307e-05,
+ 1134n, 0.00795,
+ 1135n, 0.01329,
+ 1136n, 0.01617,
+ 1137n, 0.01684,
+ 1138n, 0.01571,
+ 1139n, 0.01321,
+ 1140n, 0.009874,
+ 1141n, 0.006214,
+ 1142n, 0.002744,
+ 1143n, -7.365e-05,
+ 1144n, -0.001847,
+ 1145n, -0.002281,
+ 1146n, -0.001189,
+ 1147n, 0.001494,
+ 1148n, 0.005714,
+ 1149n, 0.0113,
+ 1150n, 0.01799,
+ 1151n, 0.02543,
+ 1152n, 0.0332,
+ 1153n, 0.04086,
+ 1154n, 0.04796,
+ 1155n, 0.05407,
+ 1156n, 0.05882,
+ 1157n, 0.0619,
+ 1158n, 0.06308,
+ 1159n, 0.06226,
+ 1160n, 0.05943,
+ 1161n, 0.05469,
+ 1162n, 0.04824,
+ 1163n, 0.04038,
+ 1164n, 0.03148,
+ 1165n, 0.02198,
+ 1166n, 0.01232,
+ 1167n, 0.00297,
+ 1168n, -0.005621,
+ 1169n, -0.01305,
+ 1170n, -0.01897,
+ 1171n, -0.02312,
+ 1172n, -0.02533,
+ 1173n, -0.02551,
+ 1174n, -0.0237,
+ 1175n, -0.02002,
+ 1176n, -0.01469,
+ 1177n, -0.008015,
+ 1178n, -0.0003579,
+ 1179n, 0.007864,
+ 1180n, 0.0162,
+ 1181n, 0.0242,
+ 1182n, 0.03141,
+ 1183n, 0.0374,
+ 1184n, 0.0418,
+ 1185n, 0.04428,
+ 1186n, 0.04459,
+ 1187n, 0.04255,
+ 1188n, 0.03805,
+ 1189n, 0.0311,
+ 1190n, 0.02175,
+ 1191n, 0.01016,
+ 1192n, -0.003441,
+ 1193n, -0.01877,
+ 1194n, -0.03546,
+ 1195n, -0.05312,
+ 1196n, -0.0713,
+ 1197n, -0.08952,
+ 1198n, -0.1073,
+ 1199n, -0.1241,
+ 1200n, -0.1394,
+ 1201n, -0.1528,
+ 1202n, -0.1638,
+ 1203n, -0.1719,
+ 1204n, -0.1768,
+ 1205n, -0.1781,
+ 1206n, -0.1756,
+ 1207n, -0.169,
+ 1208n, -0.1583,
+ 1209n, -0.1435,
+ 1210n, -0.1247,
+ 1211n, -0.102,
+ 1212n, -0.07574,
+ 1213n, -0.04635,
+ 1214n, -0.01432,
+ 1215n, 0.01979,
+ 1216n, 0.05531,
+ 1217n, 0.09155,
+ 1218n, 0.1277,
+ 1219n, 0.1631,
+ 1220n, 0.197,
+ 1221n, 0.2285,
+ 1222n, 0.2572,
+ 1223n, 0.2823,
+ 1224n, 0.3034,
+ 1225n, 0.3201,
+ 1226n, 0.3323,
+ 1227n, 0.3397,
+ 1228n, 0.3425,
+ 1229n, 0.3409,
+ 1230n, 0.3352,
+ 1231n, 0.3258,
+ 1232n, 0.3132,
+ 1233n, 0.2981,
+ 1234n, 0.2812,
+ 1235n, 0.263,
+ 1236n, 0.2442,
+ 1237n, 0.2255,
+ 1238n, 0.2073,
+ 1239n, 0.1901,
+ 1240n, 0.1743,
+ 1241n, 0.16,
+ 1242n, 0.1473,
+ 1243n, 0.1362,
+ 1244n, 0.1266,
+ 1245n, 0.1181,
+ 1246n, 0.1105,
+ 1247n, 0.1034,
+ 1248n, 0.09638,
+ 1249n, 0.08901,
+ 1250n, 0.08096,
+ 1251n, 0.07191,
+ 1252n, 0.06165,
+ 1253n, 0.05006,
+ 1254n, 0.03714,
+ 1255n, 0.023,
+ 1256n, 0.007891,
+ 1257n, -0.007849,
+ 1258n, -0.02377,
+ 1259n, -0.03935,
+ 1260n, -0.05401,
+ 1261n, -0.06718,
+ 1262n, -0.07827,
+ 1263n, -0.08674,
+ 1264n, -0.09214,
+ 1265n, -0.09411,
+ 1266n, -0.09239,
+ 1267n, -0.08688,
+ 1268n, -0.07763,
+ 1269n, -0.06482,
+ 1270n, -0.04878,
+ 1271n, -0.02996,
+ 1272n, -0.008924,
+ 1273n, 0.01367,
+ 1274n, 0.03712,
+ 1275n, 0.06069,
+ 1276n, 0.08366,
+ 1277n, 0.1053,
+ 1278n, 0.1251,
+ 1279n, 0.1424,
+ 1280n, 0.1569,
+ 1281n, 0.1682,
+ 1282n, 0.1761,
+ 1283n, 0.1807,
+ 1284n, 0.1819,
+ 1285n, 0.18,
+ 1286n, 0.1752,
+ 1287n, 0.1679,
+ 1288n, 0.1584,
+ 1289n, 0.1473,
+ 1290n, 0.1348,
+ 1291n, 0.1215,
+ 1292n, 0.1077,
+ 1293n, 0.09361,
+ 1294n, 0.07962,
+ 1295n, 0.06591,
+ 1296n, 0.0526,
+ 1297n, 0.03981,
+ 1298n, 0.02757,
+ 1299n, 0.01592,
+ 1300n, 0.004862,
+ 1301n, -0.005584,
+ 1302n, -0.01539,
+ 1303n, -0.02452,
+ 1304n, -0.03286,
+ 1305n, -0.04031,
+ 1306n, -0.04671,
+ 1307n, -0.05186,
+ 1308n, -0.05556,
+ 1309n, -0.0576,
+ 1310n, -0.05778,
+ 1311n, -0.05595,
+ 1312n, -0.05199,
+ 1313n, -0.04587,
+ 1314n, -0.03765,
+ 1315n, -0.02749,
+ 1316n, -0.01566,
+ 1317n, -0.002554,
+ 1318n, 0.01135,
+ 1319n, 0.02548,
+ 1320n, 0.03918,
+ 1321n, 0.05175,
+ 1322n, 0.06251,
+ 1323n, 0.07075,
+ 1324n, 0.07588,
+ 1325n, 0.07738,
+ 1326n, 0.07485,
+ 1327n, 0.06808,
+ 1328n, 0.05704,
+ 1329n, 0.04188,
+ 1330n, 0.02299,
+ 1331n, 0.0009169,
+ 1332n, -0.02358,
+ 1333n, -0.0496,
+ 1334n, -0.07614,
+ 1335n, -0.1021,
+ 1336n, -0.1264,
+ 1337n, -0.148,
+ 1338n, -0.1658,
+ 1339n, -0.1791,
+ 1340n, -0.1873,
+ 1341n, -0.19,
+ 1342n, -0.1869,
+ 1343n, -0.1784,
+ 1344n, -0.1648,
+ 1345n, -0.1469,
+ 1346n, -0.1256,
+ 1347n, -0.1021,
+ 1348n, -0.07778,
+ 1349n, -0.05403,
+ 1350n, -0.0323,
+ 1351n, -0.01403,
+ 1352n, -0.0004883,
+ 1353n, 0.007214,
+ 1354n, 0.008229,
+ 1355n, 0.002008,
+ 1356n, -0.01166,
+ 1357n, -0.03261,
+ 1358n, -0.06033,
+ 1359n, -0.09393,
+ 1360n, -0.1322,
+ 1361n, -0.1738,
+ 1362n, -0.2168,
+ 1363n, -0.2596,
+ 1364n, -0.3002,
+ 1365n, -0.3368,
+ 1366n, -0.3677,
+ 1367n, -0.3914,
+ 1368n, -0.4066,
+ 1369n, -0.4123,
+ 1370n, -0.4082,
+ 1371n, -0.3941,
+ 1372n, -0.3704,
+ 1373n, -0.3377,
+ 1374n, -0.2973,
+ 1375n, -0.2505,
+ 1376n, -0.1992,
+ 1377n, -0.1453,
+ 1378n, -0.09079,
+ 1379n, -0.03779,
+ 1380n, 0.01176,
+ 1381n, 0.05604,
+ 1382n, 0.09351,
+ 1383n, 0.1229,
+ 1384n, 0.1435,
+ 1385n, 0.1546,
+ 1386n, 0.1565,
+ 1387n, 0.1494,
+ 1388n, 0.1341,
+ 1389n, 0.1119,
+ 1390n, 0.08408,
+ 1391n, 0.05238,
+ 1392n, 0.01856,
+ 1393n, -0.01555,
+ 1394n, -0.04818,
+ 1395n, -0.07769,
+ 1396n, -0.1027,
+ 1397n, -0.1219,
+ 1398n, -0.1347,
+ 1399n, -0.1405,
+ 1400n, -0.1393,
+ 1401n, -0.1314,
+ 1402n, -0.1174,
+ 1403n, -0.09831,
+ 1404n, -0.0753,
+ 1405n, -0.04976,
+ 1406n, -0.02319,
+ 1407n, 0.002899,
+ 1408n, 0.02705,
+ 1409n, 0.04795,
+ 1410n, 0.06446,
+ 1411n, 0.07573,
+ 1412n, 0.08119,
+ 1413n, 0.08059,
+ 1414n, 0.07403,
+ 1415n, 0.0619,
+ 1416n, 0.0449,
+ 1417n, 0.02398,
+ 1418n, 0.000271,
+ 1419n, -0.02495,
+ 1420n, -0.05035,
+ 1421n, -0.0746,
+ 1422n, -0.09646,
+ 1423n, -0.1148,
+ 1424n, -0.1288,
+ 1425n, -0.1376,
+ 1426n, -0.1409,
+ 1427n, -0.1386,
+ 1428n, -0.1307,
+ 1429n, -0.1177,
+ 1430n, -0.1001,
+ 1431n, -0.07874,
+ 1432n, -0.05453,
+ 1433n, -0.02846,
+ 1434n, -0.001504,
+ 1435n, 0.02537,
+ 1436n, 0.05132,
+ 1437n, 0.07563,
+ 1438n, 0.09774,
+ 1439n, 0.1173,
+ 1440n, 0.1342,
+ 1441n, 0.1485,
+ 1442n, 0.1604,
+ 1443n, 0.1703,
+ 1444n, 0.1786,
+ 1445n, 0.186,
+ 1446n, 0.193,
+ 1447n, 0.2001,
+ 1448n, 0.2078,
+ 1449n, 0.2164,
+ 1450n, 0.226,
+ 1451n, 0.2366,
+ 1452n, 0.2481,
+ 1453n, 0.26,
+ 1454n, 0.2717,
+ 1455n, 0.2826,
+ 1456n, 0.2919,
+ 1457n, 0.2988,
+ 1458n, 0.3025,
+ 1459n, 0.3022,
+ 1460n, 0.2973,
+ 1461n, 0.2874,
+ 1462n, 0.2722,
+ 1463n, 0.2519,
+ 1464n, 0.2267,
+ 1465n, 0.1972,
+ 1466n, 0.1641,
+ 1467n, 0.1286,
+ 1468n, 0.09184,
+ 1469n, 0.05514,
+ 1470n, 0.0199,
+ 1471n, -0.01251,
+ 1472n, -0.04082,
+ 1473n, -0.06394,
+ 1474n, -0.08098,
+ 1475n, -0.09135,
+ 1476n, -0.0948,
+ 1477n, -0.09141,
+ 1478n, -0.08162,
+ 1479n, -0.06621,
+ 1480n, -0.04629,
+ 1481n, -0.0232,
+ 1482n, 0.001514,
+ 1483n, 0.02619,
+ 1484n, 0.04914,
+ 1485n, 0.06873,
+ 1486n, 0.0835,
+ 1487n, 0.09221,
+ 1488n, 0.09393,
+ 1489n, 0.08809,
+ 1490n, 0.07453,
+ 1491n, 0.05352,
+ 1492n, 0.02573,
+ 1493n, -0.007757,
+ 1494n, -0.04553,
+ 1495n, -0.08589,
+ 1496n, -0.1269,
+ 1497n, -0.1667,
+ 1498n, -0.2032,
+ 1499n, -0.2345,
+ 1500n, -0.2591,
+ 1501n, -0.2754,
+ 1502n, -0.2826,
+ 1503n, -0.28,
+ 1504n, -0.2677,
+ 1505n, -0.2459,
+ 1506n, -0.2155,
+ 1507n, -0.178,
+ 1508n, -0.1348,
+ 1509n, -0.08798,
+ 1510n, -0.0397,
+ 1511n, 0.007838,
+ 1512n, 0.05243,
+ 1513n, 0.09202,
+ 1514n, 0.1248,
+ 1515n, 0.1493,
+ 1516n, 0.1645,
+ 1517n, 0.1699,
+ 1518n, 0.1653,
+ 1519n, 0.1512,
+ 1520n, 0.1287,
+ 1521n, 0.09891,
+ 1522n, 0.06376,
+ 1523n, 0.02522,
+ 1524n, -0.01453,
+ 1525n, -0.05325,
+ 1526n, -0.08877,
+ 1527n, -0.1191,
+ 1528n, -0.1426,
+ 1529n, -0.1579,
+ 1530n, -0.1642,
+ 1531n, -0.1612,
+ 1532n, -0.1489,
+ 1533n, -0.1282,
+ 1534n, -0.1002,
+ 1535n, -0.06642,
+ 1536n, -0.02891,
+ 1537n, 0.0102,
+ 1538n, 0.04863,
+ 1539n, 0.08409,
+ 1540n, 0.1144,
+ 1541n, 0.1377,
+ 1542n, 0.1523,
+ 1543n, 0.1572,
+ 1544n, 0.1517,
+ 1545n, 0.1357,
+ 1546n, 0.1096,
+ 1547n, 0.07446,
+ 1548n, 0.0317,
+ 1549n, -0.01681,
+ 1550n, -0.06886,
+ 1551n, -0.1221,
+ 1552n, -0.1739,
+ 1553n, -0.222,
+ 1554n, -0.2639,
+ 1555n, -0.2978,
+ 1556n, -0.3218,
+ 1557n, -0.3348,
+ 1558n, -0.3362,
+ 1559n, -0.3259,
+ 1560n, -0.3041,
+ 1561n, -0.2719,
+ 1562n, -0.2307,
+ 1563n, -0.1822,
+ 1564n, -0.1287,
+ 1565n, -0.07247,
+ 1566n, -0.01585,
+ 1567n, 0.03876,
+ 1568n, 0.08915,
+ 1569n, 0.1334,
+ 1570n, 0.1698,
+ 1571n, 0.1973,
+ 1572n, 0.2151,
+ 1573n, 0.223,
+ 1574n, 0.2214,
+ 1575n, 0.2108,
+ 1576n, 0.1925,
+ 1577n, 0.168,
+ 1578n, 0.1389,
+ 1579n, 0.1071,
+ 1580n, 0.07462,
+ 1581n, 0.0432,
+ 1582n, 0.01456,
+ 1583n, -0.009838,
+ 1584n, -0.02887,
+ 1585n, -0.04179,
+ 1586n, -0.04823,
+ 1587n, -0.04825,
+ 1588n, -0.04229,
+ 1589n, -0.03115,
+ 1590n, -0.01593,
+ 1591n, 0.002045,
+ 1592n, 0.0213,
+ 1593n, 0.04033,
+ 1594n, 0.05763,
+ 1595n, 0.07187,
+ 1596n, 0.08188,
+ 1597n, 0.08679,
+ 1598n, 0.08605,
+ 1599n, 0.07945,
+ 1600n, 0.06716,
+ 1601n, 0.04969,
+ 1602n, 0.02789,
+ 1603n, 0.002866,
+ 1604n, -0.02404,
+ 1605n, -0.05138,
+ 1606n, -0.07761,
+ 1607n, -0.1012,
+ 1608n, -0.1209,
+ 1609n, -0.1354,
+ 1610n, -0.1437,
+ 1611n, -0.1452,
+ 1612n, -0.1397,
+ 1613n, -0.1271,
+ 1614n, -0.1078,
+ 1615n, -0.08254,
+ 1616n, -0.05234,
+ 1617n, -0.01844,
+ 1618n, 0.01775,
+ 1619n, 0.05471,
+ 1620n, 0.09088,
+ 1621n, 0.1248,
+ 1622n, 0.155,
+ 1623n, 0.1803,
+ 1624n, 0.1998,
+ 1625n, 0.2129,
+ 1626n, 0.219,
+ 1627n, 0.2182,
+ 1628n, 0.2107,
+ 1629n, 0.197,
+ 1630n, 0.1779,
+ 1631n, 0.1543,
+ 1632n, 0.1273,
+ 1633n, 0.09825,
+ 1634n, 0.06825,
+ 1635n, 0.03852,
+ 1636n, 0.01016,
+ 1637n, -0.01585,
+ 1638n, -0.03874,
+ 1639n, -0.05791,
+ 1640n, -0.07297,
+ 1641n, -0.08377,
+ 1642n, -0.09036,
+ 1643n, -0.09296,
+ 1644n, -0.09198,
+ 1645n, -0.08793,
+ 1646n, -0.08142,
+ 1647n, -0.0731,
+ 1648n, -0.06362,
+ 1649n, -0.05359,
+ 1650n, -0.04358,
+ 1651n, -0.03405,
+ 1652n, -0.02534,
+ 1653n, -0.0177,
+ 1654n, -0.01125,
+ 1655n, -0.005977,
+ 1656n, -0.001802,
+ 1657n, 0.001448,
+ 1658n, 0.004001,
+ 1659n, 0.006109,
+ 1660n, 0.008029,
+ 1661n, 0.009997,
+ 1662n, 0.0122,
+ 1663n, 0.01478,
+ 1664n, 0.01777,
+ 1665n, 0.02118,
+ 1666n, 0.02489,
+ 1667n, 0.02873,
+ 1668n, 0.03249,
+ 1669n, 0.03589,
+ 1670n, 0.03864,
+ 1671n, 0.04046,
+ 1672n, 0.04107,
+ 1673n, 0.04025,
+ 1674n, 0.03785,
+ 1675n, 0.03376,
+ 1676n, 0.02799,
+ 1677n, 0.02064,
+ 1678n, 0.01188,
+ 1679n, 0.001961,
+ 1680n, -0.008768,
+ 1681n, -0.01992,
+ 1682n, -0.03108,
+ 1683n, -0.04179,
+ 1684n, -0.05163,
+ 1685n, -0.06019,
+ 1686n, -0.0671,
+ 1687n, -0.07209,
+ 1688n, -0.07493,
+ 1689n, -0.0755,
+ 1690n, -0.07378,
+ 1691n, -0.06981,
+ 1692n, -0.06375,
+ 1693n, -0.05582,
+ 1694n, -0.0463,
+ 1695n, -0.03552,
+ 1696n, -0.02386,
+ 1697n, -0.01168,
+ 1698n, 0.0006619,
+ 1699n, 0.01282,
+ 1700n, 0.02449,
+ 1701n, 0.03542,
+ 1702n, 0.04544,
+ 1703n, 0.0544,
+ 1704n, 0.06226,
+ 1705n, 0.06902,
+ 1706n, 0.07474,
+ 1707n, 0.07952,
+ 1708n, 0.08351,
+ 1709n, 0.08688,
+ 1710n, 0.0898,
+ 1711n, 0.09247,
+ 1712n, 0.09503,
+ 1713n, 0.09765,
+ 1714n, 0.1004,
+ 1715n, 0.1034,
+ 1716n, 0.1066,
+ 1717n, 0.1101,
+ 1718n, 0.1137,
+ 1719n, 0.1174,
+ 1720n, 0.1209,
+ 1721n, 0.1242,
+ 1722n, 0.1269,
+ 1723n, 0.1289,
+ 1724n, 0.13,
+ 1725n, 0.1298,
+ 1726n, 0.1283,
+ 1727n, 0.1251,
+ 1728n, 0.1202,
+ 1729n, 0.1133,
+ 1730n, 0.1045,
+ 1731n, 0.09371,
+ 1732n, 0.08093,
+ 1733n, 0.06629,
+ 1734n, 0.04996,
+ 1735n, 0.03216,
+ 1736n, 0.01319,
+ 1737n, -0.006576,
+ 1738n, -0.02673,
+ 1739n, -0.0468,
+ 1740n, -0.0663,
+ 1741n, -0.08468,
+ 1742n, -0.1014,
+ 1743n, -0.116,
+ 1744n, -0.128,
+ 1745n, -0.1369,
+ 1746n, -0.1424,
+ 1747n, -0.1442,
+ 1748n, -0.1421,
+ 1749n, -0.1363,
+ 1750n, -0.1267,
+ 1751n, -0.1137,
+ 1752n, -0.09762,
+ 1753n, -0.07915,
+ 1754n, -0.05893,
+ 1755n, -0.03777,
+ 1756n, -0.01658,
+ 1757n, 0.00372,
+ 1758n, 0.02216,
+ 1759n, 0.03782,
+ 1760n, 0.04985,
+ 1761n, 0.05751,
+ 1762n, 0.06022,
+ 1763n, 0.0576,
+ 1764n, 0.04948,
+ 1765n, 0.03597,
+ 1766n, 0.0174,
+ 1767n, -0.005616,
+ 1768n, -0.03224,
+ 1769n, -0.0614,
+ 1770n, -0.09186,
+ 1771n, -0.1222,
+ 1772n, -0.151,
+ 1773n, -0.1768,
+ 1774n, -0.1982,
+ 1775n, -0.2138,
+ 1776n, -0.2226,
+ 1777n, -0.2238,
+ 1778n, -0.2167,
+ 1779n, -0.2013,
+ 1780n, -0.1777,
+ 1781n, -0.1465,
+ 1782n, -0.1085,
+ 1783n, -0.06506,
+ 1784n, -0.01776,
+ 1785n, 0.03163,
+ 1786n, 0.08114,
+ 1787n, 0.1287,
+ 1788n, 0.1724,
+ 1789n, 0.2102,
+ 1790n, 0.2404,
+ 1791n, 0.2616,
+ 1792n, 0.2727,
+ 1793n, 0.273,
+ 1794n, 0.2624,
+ 1795n, 0.241,
+ 1796n, 0.2096,
+ 1797n, 0.1693,
+ 1798n, 0.1218,
+ 1799n, 0.06896,
+ 1800n, 0.01292,
+ 1801n, -0.04397,
+ 1802n, -0.09935,
+ 1803n, -0.1509,
+ 1804n, -0.1964,
+ 1805n, -0.2339,
+ 1806n, -0.262,
+ 1807n, -0.2793,
+ 1808n, -0.2853,
+ 1809n, -0.2798,
+ 1810n, -0.263,
+ 1811n, -0.2358,
+ 1812n, -0.1994,
+ 1813n, -0.1555,
+ 1814n, -0.106,
+ 1815n, -0.05307,
+ 1816n, 0.0009919,
+ 1817n, 0.05389,
+ 1818n, 0.1034,
+ 1819n, 0.1476,
+ 1820n, 0.1847,
+ 1821n, 0.2134,
+ 1822n, 0.2326,
+ 1823n, 0.242,
+ 1824n, 0.2414,
+ 1825n, 0.2311,
+ 1826n, 0.2121,
+ 1827n, 0.1855,
+ 1828n, 0.1526,
+ 1829n, 0.1151,
+ 1830n, 0.07487,
+ 1831n, 0.03359,
+ 1832n, -0.006967,
+ 1833n, -0.04522,
+ 1834n, -0.07978,
+ 1835n, -0.1095,
+ 1836n, -0.1337,
+ 1837n, -0.1518,
+ 1838n, -0.1638,
+ 1839n, -0.1697,
+ 1840n, -0.1702,
+ 1841n, -0.1659,
+ 1842n, -0.1578,
+ 1843n, -0.1469,
+ 1844n, -0.1344,
+ 1845n, -0.1212,
+ 1846n, -0.1084,
+ 1847n, -0.09679,
+ 1848n, -0.08716,
+ 1849n, -0.07991,
+ 1850n, -0.07529,
+ 1851n, -0.0733,
+ 1852n, -0.07373,
+ 1853n, -0.07617,
+ 1854n, -0.08007,
+ 1855n, -0.08477,
+ 1856n, -0.08955,
+ 1857n, -0.09372,
+ 1858n, -0.09662,
+ 1859n, -0.09771,
+ 1860n, -0.09659,
+ 1861n, -0.09303,
+ 1862n, -0.08699,
+ 1863n, -0.07864,
+ 1864n, -0.06832,
+ 1865n, -0.05654,
+ 1866n, -0.04393,
+ 1867n, -0.03121,
+ 1868n, -0.01915,
+ 1869n, -0.008492,
+ 1870n, 8.847e-05,
+ 1871n, 0.006022,
+ 1872n, 0.008898,
+ 1873n, 0.008492,
+ 1874n, 0.004787,
+ 1875n, -0.002018,
+ 1876n, -0.01151,
+ 1877n, -0.0231,
+ 1878n, -0.03601,
+ 1879n, -0.04936,
+ 1880n, -0.0622,
+ 1881n, -0.07357,
+ 1882n, -0.08251,
+ 1883n, -0.08819,
+ 1884n, -0.08991,
+ 1885n, -0.08715,
+ 1886n, -0.07962,
+ 1887n, -0.06723,
+ 1888n, -0.05018,
+ 1889n, -0.02888,
+ 1890n, -0.00396,
+ 1891n, 0.02376,
+ 1892n, 0.05332,
+ 1893n, 0.08366,
+ 1894n, 0.1137,
+ 1895n, 0.1423,
+ 1896n, 0.1685,
+ 1897n, 0.1913,
+ 1898n, 0.2101,
+ 1899n, 0.2243,
+ 1900n, 0.2336,
+ 1901n, 0.2378,
+ 1902n, 0.2371,
+ 1903n, 0.2318,
+ 1904n, 0.2224,
+ 1905n, 0.2096,
+ 1906n, 0.1942,
+ 1907n, 0.1769,
+ 1908n, 0.1585,
+ 1909n, 0.14,
+ 1910n, 0.1219,
+ 1911n, 0.1049,
+ 1912n, 0.08936,
+ 1913n, 0.07568,
+ 1914n, 0.06394,
+ 1915n, 0.05411,
+ 1916n, 0.04601,
+ 1917n, 0.03934,
+ 1918n, 0.03371,
+ 1919n, 0.02867,
+ 1920n, 0.02376,
+ 1921n, 0.01854,
+ 1922n, 0.01264,
+ 1923n, 0.005784,
+ 1924n, -0.002199,
+ 1925n, -0.01133,
+ 1926n, -0.02149,
+ 1927n, -0.03242,
+ 1928n, -0.04373,
+ 1929n, -0.05493,
+ 1930n, -0.06543,
+ 1931n, -0.07462,
+ 1932n, -0.08188,
+ 1933n, -0.08661,
+ 1934n, -0.08829,
+ 1935n, -0.08651,
+ 1936n, -0.08099,
+ 1937n, -0.07162,
+ 1938n, -0.05843,
+ 1939n, -0.04167,
+ 1940n, -0.02173,
+ 1941n, 0.00083,
+ 1942n, 0.02534,
+ 1943n, 0.051,
+ 1944n, 0.07696,
+ 1945n, 0.1024,
+ 1946n, 0.1263,
+ 1947n, 0.148,
+ 1948n, 0.1667,
+ 1949n, 0.1818,
+ 1950n, 0.1929,
+ 1951n, 0.1995,
+ 1952n, 0.2017,
+ 1953n, 0.1993,
+ 1954n, 0.1925,
+ 1955n, 0.1817,
+ 1956n, 0.1673,
+ 1957n, 0.1498,
+ 1958n, 0.1297,
+ 1959n, 0.1077,
+ 1960n, 0.08443,
+ 1961n, 0.06044,
+ 1962n, 0.03631,
+ 1963n, 0.01253,
+ 1964n, -0.01047,
+ 1965n, -0.03234,
+ 1966n, -0.05283,
+ 1967n, -0.07173,
+ 1968n, -0.08894,
+ 1969n, -0.1044,
+ 1970n, -0.118,
+ 1971n, -0.1299,
+ 1972n, -0.1401,
+ 1973n, -0.1486,
+ 1974n, -0.1554,
+ 1975n, -0.1607,
+ 1976n, -0.1644,
+ 1977n, -0.1665,
+ 1978n, -0.1672,
+ 1979n, -0.1664,
+ 1980n, -0.1643,
+ 1981n, -0.1608,
+ 1982n, -0.1562,
+ 1983n, -0.1506,
+ 1984n, -0.1441,
+ 1985n, -0.1372,
+ 1986n, -0.1299,
+ 1987n, -0.1226,
+ 1988n, -0.1157,
+ 1989n, -0.1095,
+ 1990n, -0.1043,
+ 1991n, -0.1004,
+ 1992n, -0.09789,
+ 1993n, -0.09701,
+ 1994n, -0.09777,
+ 1995n, -0.1001,
+ 1996n, -0.1039,
+ 1997n, -0.1087,
+ 1998n, -0.1143,
+ 1999n, -0.1203
+ )
.ends if_m10dbm_d
