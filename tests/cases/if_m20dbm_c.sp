* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only if_m20dbm_c
* flat 2 to 40 MHz Gaussian IF, -20 dBm into 50 ohm from a matched 50 ohm source, EMF 44.72 mV rms, 2 us, step 1 ns, seed name record-c
.subckt if_m20dbm_c p n
b1 p n v=pwl(min(time, 1999n),
+ 0n, -0.008231,
+ 1n, 0.003131,
+ 2n, 0.01433,
+ 3n, 0.02491,
+ 4n, 0.03443,
+ 5n, 0.04251,
+ 6n, 0.04883,
+ 7n, 0.05315,
+ 8n, 0.05529,
+ 9n, 0.05522,
+ 10n, 0.05297,
+ 11n, 0.04866,
+ 12n, 0.04253,
+ 13n, 0.03486,
+ 14n, 0.02602,
+ 15n, 0.0164,
+ 16n, 0.006438,
+ 17n, -0.003449,
+ 18n, -0.01285,
+ 19n, -0.02137,
+ 20n, -0.0287,
+ 21n, -0.03458,
+ 22n, -0.03881,
+ 23n, -0.0413,
+ 24n, -0.04203,
+ 25n, -0.04105,
+ 26n, -0.03851,
+ 27n, -0.03462,
+ 28n, -0.02964,
+ 29n, -0.02388,
+ 30n, -0.01766,
+ 31n, -0.01134,
+ 32n, -0.005234,
+ 33n, 0.0003338,
+ 34n, 0.005091,
+ 35n, 0.008811,
+ 36n, 0.01132,
+ 37n, 0.01251,
+ 38n, 0.01235,
+ 39n, 0.01085,
+ 40n, 0.008101,
+ 41n, 0.004249,
+ 42n, -0.0005137,
+ 43n, -0.005953,
+ 44n, -0.01181,
+ 45n, -0.0178,
+ 46n, -0.02365,
+ 47n, -0.02907,
+ 48n, -0.0338,
+ 49n, -0.03762,
+ 50n, -0.04031,
+ 51n, -0.04173,
+ 52n, -0.04175,
+ 53n, -0.04032,
+ 54n, -0.03741,
+ 55n, -0.03305,
+ 56n, -0.02733,
+ 57n, -0.02035,
+ 58n, -0.01229,
+ 59n, -0.003322,
+ 60n, 0.006332,
+ 61n, 0.01644,
+ 62n, 0.02675,
+ 63n, 0.03702,
+ 64n, 0.04698,
+ 65n, 0.05641,
+ 66n, 0.06506,
+ 67n, 0.07274,
+ 68n, 0.07925,
+ 69n, 0.08445,
+ 70n, 0.08822,
+ 71n, 0.09049,
+ 72n, 0.09122,
+ 73n, 0.09042,
+ 74n, 0.08815,
+ 75n, 0.08449,
+ 76n, 0.07959,
+ 77n, 0.07362,
+ 78n, 0.06678,
+ 79n, 0.05932,
+ 80n, 0.05147,
+ 81n, 0.04351,
+ 82n, 0.03568,
+ 83n, 0.02824,
+ 84n, 0.02142,
+ 85n, 0.01541,
+ 86n, 0.01038,
+ 87n, 0.006452,
+ 88n, 0.003675,
+ 89n, 0.002061,
+ 90n, 0.001559,
+ 91n, 0.002061,
+ 92n, 0.003406,
+ 93n, 0.005389,
+ 94n, 0.007764,
+ 95n, 0.01026,
+ 96n, 0.0126,
+ 97n, 0.01448,
+ 98n, 0.01566,
+ 99n, 0.01587,
+ 100n, 0.01494,
+ 101n, 0.01271,
+ 102n, 0.0091,
+ 103n, 0.004109,
+ 104n, -0.0022,
+ 105n, -0.009687,
+ 106n, -0.01814,
+ 107n, -0.0273,
+ 108n, -0.03682,
+ 109n, -0.04636,
+ 110n, -0.05553,
+ 111n, -0.06394,
+ 112n, -0.07122,
+ 113n, -0.07703,
+ 114n, -0.08108,
+ 115n, -0.08316,
+ 116n, -0.0831,
+ 117n, -0.08087,
+ 118n, -0.07647,
+ 119n, -0.07004,
+ 120n, -0.06178,
+ 121n, -0.05199,
+ 122n, -0.04099,
+ 123n, -0.02921,
+ 124n, -0.01708,
+ 125n, -0.005024,
+ 126n, 0.006507,
+ 127n, 0.01711,
+ 128n, 0.02644,
+ 129n, 0.03418,
+ 130n, 0.04014,
+ 131n, 0.04418,
+ 132n, 0.04626,
+ 133n, 0.04644,
+ 134n, 0.04485,
+ 135n, 0.04172,
+ 136n, 0.03733,
+ 137n, 0.032,
+ 138n, 0.0261,
+ 139n, 0.01999,
+ 140n, 0.01403,
+ 141n, 0.008547,
+ 142n, 0.003826,
+ 143n, 8.437e-05,
+ 144n, -0.002531,
+ 145n, -0.003953,
+ 146n, -0.004197,
+ 147n, -0.003355,
+ 148n, -0.001594,
+ 149n, 0.0008566,
+ 150n, 0.003721,
+ 151n, 0.006691,
+ 152n, 0.009446,
+ 153n, 0.01167,
+ 154n, 0.01308,
+ 155n, 0.01342,
+ 156n, 0.01251,
+ 157n, 0.01022,
+ 158n, 0.006498,
+ 159n, 0.001384,
+ 160n, -0.005015,
+ 161n, -0.01251,
+ 162n, -0.02086,
+ 163n, -0.02977,
+ 164n, -0.03888,
+ 165n, -0.04785,
+ 166n, -0.05631,
+ 167n, -0.06393,
+ 168n, -0.07038,
+ 169n, -0.07539,
+ 170n, -0.07877,
+ 171n, -0.08036,
+ 172n, -0.0801,
+ 173n, -0.07799,
+ 174n, -0.07411,
+ 175n, -0.06859,
+ 176n, -0.06165,
+ 177n, -0.05351,
+ 178n, -0.04446,
+ 179n, -0.03478,
+ 180n, -0.02478,
+ 181n, -0.01475,
+ 182n, -0.004944,
+ 183n, 0.004397,
+ 184n, 0.01308,
+ 185n, 0.02094,
+ 186n, 0.02789,
+ 187n, 0.03386,
+ 188n, 0.03882,
+ 189n, 0.0428,
+ 190n, 0.04584,
+ 191n, 0.048,
+ 192n, 0.04937,
+ 193n, 0.05001,
+ 194n, 0.05001,
+ 195n, 0.04944,
+ 196n, 0.04835,
+ 197n, 0.04678,
+ 198n, 0.04474,
+ 199n, 0.04226,
+ 200n, 0.03932,
+ 201n, 0.03593,
+ 202n, 0.03206,
+ 203n, 0.02774,
+ 204n, 0.02297,
+ 205n, 0.01778,
+ 206n, 0.01224,
+ 207n, 0.006427,
+ 208n, 0.0004599,
+ 209n, -0.005529,
+ 210n, -0.01138,
+ 211n, -0.01693,
+ 212n, -0.02198,
+ 213n, -0.02638,
+ 214n, -0.02995,
+ 215n, -0.03255,
+ 216n, -0.03407,
+ 217n, -0.03445,
+ 218n, -0.03366,
+ 219n, -0.03173,
+ 220n, -0.02875,
+ 221n, -0.02484,
+ 222n, -0.02019,
+ 223n, -0.01501,
+ 224n, -0.009549,
+ 225n, -0.00407,
+ 226n, 0.00116,
+ 227n, 0.005886,
+ 228n, 0.009877,
+ 229n, 0.01294,
+ 230n, 0.01493,
+ 231n, 0.01576,
+ 232n, 0.0154,
+ 233n, 0.01391,
+ 234n, 0.01137,
+ 235n, 0.007955,
+ 236n, 0.003879,
+ 237n, -0.0006076,
+ 238n, -0.005228,
+ 239n, -0.009695,
+ 240n, -0.01373,
+ 241n, -0.01708,
+ 242n, -0.01951,
+ 243n, -0.02087,
+ 244n, -0.02104,
+ 245n, -0.01998,
+ 246n, -0.01771,
+ 247n, -0.01434,
+ 248n, -0.01001,
+ 249n, -0.004949,
+ 250n, 0.0005939,
+ 251n, 0.006334,
+ 252n, 0.01198,
+ 253n, 0.01723,
+ 254n, 0.02182,
+ 255n, 0.02552,
+ 256n, 0.02815,
+ 257n, 0.02958,
+ 258n, 0.02976,
+ 259n, 0.0287,
+ 260n, 0.02649,
+ 261n, 0.02327,
+ 262n, 0.01924,
+ 263n, 0.01464,
+ 264n, 0.009748,
+ 265n, 0.004834,
+ 266n, 0.0001721,
+ 267n, -0.003988,
+ 268n, -0.007436,
+ 269n, -0.01001,
+ 270n, -0.01161,
+ 271n, -0.0122,
+ 272n, -0.01182,
+ 273n, -0.01056,
+ 274n, -0.008572,
+ 275n, -0.006068,
+ 276n, -0.003282,
+ 277n, -0.0004734,
+ 278n, 0.002099,
+ 279n, 0.00419,
+ 280n, 0.005586,
+ 281n, 0.00612,
+ 282n, 0.005679,
+ 283n, 0.004221,
+ 284n, 0.00177,
+ 285n, -0.00158,
+ 286n, -0.005667,
+ 287n, -0.01027,
+ 288n, -0.01514,
+ 289n, -0.01997,
+ 290n, -0.02447,
+ 291n, -0.02834,
+ 292n, -0.0313,
+ 293n, -0.03312,
+ 294n, -0.03363,
+ 295n, -0.03272,
+ 296n, -0.03036,
+ 297n, -0.0266,
+ 298n, -0.02156,
+ 299n, -0.01544,
+ 300n, -0.008502,
+ 301n, -0.001044,
+ 302n, 0.006595,
+ 303n, 0.01407,
+ 304n, 0.02104,
+ 305n, 0.02719,
+ 306n, 0.03227,
+ 307n, 0.03607,
+ 308n, 0.03846,
+ 309n, 0.03939,
+ 310n, 0.0389,
+ 311n, 0.03712,
+ 312n, 0.03423,
+ 313n, 0.03049,
+ 314n, 0.0262,
+ 315n, 0.02171,
+ 316n, 0.01734,
+ 317n, 0.01343,
+ 318n, 0.01027,
+ 319n, 0.008105,
+ 320n, 0.007101,
+ 321n, 0.007349,
+ 322n, 0.00885,
+ 323n, 0.01151,
+ 324n, 0.01516,
+ 325n, 0.01952,
+ 326n, 0.02429,
+ 327n, 0.02908,
+ 328n, 0.03349,
+ 329n, 0.03712,
+ 330n, 0.03959,
+ 331n, 0.04057,
+ 332n, 0.03977,
+ 333n, 0.03701,
+ 334n, 0.03222,
+ 335n, 0.0254,
+ 336n, 0.0167,
+ 337n, 0.006364,
+ 338n, -0.005256,
+ 339n, -0.01772,
+ 340n, -0.03053,
+ 341n, -0.04312,
+ 342n, -0.05493,
+ 343n, -0.06539,
+ 344n, -0.07397,
+ 345n, -0.08022,
+ 346n, -0.08374,
+ 347n, -0.08427,
+ 348n, -0.08165,
+ 349n, -0.07589,
+ 350n, -0.06707,
+ 351n, -0.05547,
+ 352n, -0.04144,
+ 353n, -0.02546,
+ 354n, -0.008101,
+ 355n, 0.01003,
+ 356n, 0.02826,
+ 357n, 0.04595,
+ 358n, 0.06243,
+ 359n, 0.07714,
+ 360n, 0.08954,
+ 361n, 0.09923,
+ 362n, 0.1059,
+ 363n, 0.1094,
+ 364n, 0.1096,
+ 365n, 0.1066,
+ 366n, 0.1007,
+ 367n, 0.09207,
+ 368n, 0.08118,
+ 369n, 0.06849,
+ 370n, 0.05452,
+ 371n, 0.03984,
+ 372n, 0.02499,
+ 373n, 0.01052,
+ 374n, -0.003074,
+ 375n, -0.01536,
+ 376n, -0.02596,
+ 377n, -0.03462,
+ 378n, -0.04113,
+ 379n, -0.04541,
+ 380n, -0.04747,
+ 381n, -0.04738,
+ 382n, -0.04534,
+ 383n, -0.04156,
+ 384n, -0.03633,
+ 385n, -0.02999,
+ 386n, -0.02288,
+ 387n, -0.01536,
+ 388n, -0.007779,
+ 389n, -0.000463,
+ 390n, 0.006288,
+ 391n, 0.01222,
+ 392n, 0.01711,
+ 393n, 0.02081,
+ 394n, 0.0232,
+ 395n, 0.02423,
+ 396n, 0.02389,
+ 397n, 0.02223,
+ 398n, 0.01932,
+ 399n, 0.01528,
+ 400n, 0.01027,
+ 401n, 0.00445,
+ 402n, -0.001984,
+ 403n, -0.00883,
+ 404n, -0.01588,
+ 405n, -0.02293,
+ 406n, -0.02978,
+ 407n, -0.03624,
+ 408n, -0.04212,
+ 409n, -0.04729,
+ 410n, -0.05159,
+ 411n, -0.05493,
+ 412n, -0.05724,
+ 413n, -0.05847,
+ 414n, -0.05861,
+ 415n, -0.0577,
+ 416n, -0.05579,
+ 417n, -0.053,
+ 418n, -0.04946,
+ 419n, -0.04533,
+ 420n, -0.04081,
+ 421n, -0.03611,
+ 422n, -0.03144,
+ 423n, -0.02705,
+ 424n, -0.02314,
+ 425n, -0.01992,
+ 426n, -0.01757,
+ 427n, -0.01622,
+ 428n, -0.01599,
+ 429n, -0.01691,
+ 430n, -0.01897,
+ 431n, -0.02211,
+ 432n, -0.0262,
+ 433n, -0.03107,
+ 434n, -0.03647,
+ 435n, -0.04215,
+ 436n, -0.04779,
+ 437n, -0.05308,
+ 438n, -0.0577,
+ 439n, -0.06135,
+ 440n, -0.06376,
+ 441n, -0.06468,
+ 442n, -0.06395,
+ 443n, -0.06148,
+ 444n, -0.05723,
+ 445n, -0.05126,
+ 446n, -0.04372,
+ 447n, -0.03482,
+ 448n, -0.02486,
+ 449n, -0.01419,
+ 450n, -0.003201,
+ 451n, 0.007682,
+ 452n, 0.01803,
+ 453n, 0.02742,
+ 454n, 0.03548,
+ 455n, 0.04188,
+ 456n, 0.04635,
+ 457n, 0.04873,
+ 458n, 0.04893,
+ 459n, 0.04698,
+ 460n, 0.04301,
+ 461n, 0.03722,
+ 462n, 0.02993,
+ 463n, 0.02152,
+ 464n, 0.01242,
+ 465n, 0.003102,
+ 466n, -0.005954,
+ 467n, -0.01428,
+ 468n, -0.02144,
+ 469n, -0.02706,
+ 470n, -0.03083,
+ 471n, -0.03256,
+ 472n, -0.03213,
+ 473n, -0.02954,
+ 474n, -0.02491,
+ 475n, -0.01845,
+ 476n, -0.01045,
+ 477n, -0.001301,
+ 478n, 0.00856,
+ 479n, 0.01866,
+ 480n, 0.02851,
+ 481n, 0.03765,
+ 482n, 0.04562,
+ 483n, 0.05206,
+ 484n, 0.05666,
+ 485n, 0.05921,
+ 486n, 0.05959,
+ 487n, 0.0578,
+ 488n, 0.05394,
+ 489n, 0.04819,
+ 490n, 0.04084,
+ 491n, 0.03225,
+ 492n, 0.02282,
+ 493n, 0.013,
+ 494n, 0.003227,
+ 495n, -0.006055,
+ 496n, -0.01444,
+ 497n, -0.02158,
+ 498n, -0.02719,
+ 499n, -0.03106,
+ 500n, -0.03308,
+ 501n, -0.03322,
+ 502n, -0.03155,
+ 503n, -0.0282,
+ 504n, -0.02339,
+ 505n, -0.0174,
+ 506n, -0.01054,
+ 507n, -0.003138,
+ 508n, 0.004459,
+ 509n, 0.01192,
+ 510n, 0.01896,
+ 511n, 0.0253,
+ 512n, 0.03076,
+ 513n, 0.03518,
+ 514n, 0.0385,
+ 515n, 0.04069,
+ 516n, 0.04182,
+ 517n, 0.04197,
+ 518n, 0.04129,
+ 519n, 0.03996,
+ 520n, 0.03817,
+ 521n, 0.03611,
+ 522n, 0.03398,
+ 523n, 0.03194,
+ 524n, 0.03014,
+ 525n, 0.02868,
+ 526n, 0.02761,
+ 527n, 0.02696,
+ 528n, 0.0267,
+ 529n, 0.02677,
+ 530n, 0.02708,
+ 531n, 0.02751,
+ 532n, 0.02794,
+ 533n, 0.02824,
+ 534n, 0.02828,
+ 535n, 0.02795,
+ 536n, 0.02719,
+ 537n, 0.02592,
+ 538n, 0.02414,
+ 539n, 0.02186,
+ 540n, 0.01912,
+ 541n, 0.01602,
+ 542n, 0.01264,
+ 543n, 0.009122,
+ 544n, 0.005584,
+ 545n, 0.002161,
+ 546n, -0.001025,
+ 547n, -0.003864,
+ 548n, -0.006269,
+ 549n, -0.008182,
+ 550n, -0.00957,
+ 551n, -0.01043,
+ 552n, -0.0108,
+ 553n, -0.01071,
+ 554n, -0.01025,
+ 555n, -0.009498,
+ 556n, -0.008535,
+ 557n, -0.007451,
+ 558n, -0.006318,
+ 559n, -0.005196,
+ 560n, -0.00412,
+ 561n, -0.003102,
+ 562n, -0.002128,
+ 563n, -0.001158,
+ 564n, -0.0001318,
+ 565n, 0.001027,
+ 566n, 0.002404,
+ 567n, 0.004085,
+ 568n, 0.006147,
+ 569n, 0.008648,
+ 570n, 0.01162,
+ 571n, 0.01507,
+ 572n, 0.01895,
+ 573n, 0.02319,
+ 574n, 0.02766,
+ 575n, 0.03221,
+ 576n, 0.03664,
+ 577n, 0.04073,
+ 578n, 0.04426,
+ 579n, 0.047,
+ 580n, 0.04872,
+ 581n, 0.04924,
+ 582n, 0.0484,
+ 583n, 0.04612,
+ 584n, 0.04235,
+ 585n, 0.03713,
+ 586n, 0.03058,
+ 587n, 0.02288,
+ 588n, 0.01429,
+ 589n, 0.00511,
+ 590n, -0.00428,
+ 591n, -0.01348,
+ 592n, -0.02208,
+ 593n, -0.02967,
+ 594n, -0.03585,
+ 595n, -0.04029,
+ 596n, -0.0427,
+ 597n, -0.04287,
+ 598n, -0.04071,
+ 599n, -0.03621,
+ 600n, -0.02947,
+ 601n, -0.02069,
+ 602n, -0.01018,
+ 603n, 0.001658,
+ 604n, 0.01436,
+ 605n, 0.0274,
+ 606n, 0.04022,
+ 607n, 0.05227,
+ 608n, 0.06298,
+ 609n, 0.07187,
+ 610n, 0.07849,
+ 611n, 0.0825,
+ 612n, 0.08365,
+ 613n, 0.08181,
+ 614n, 0.07698,
+ 615n, 0.06928,
+ 616n, 0.05895,
+ 617n, 0.04634,
+ 618n, 0.0319,
+ 619n, 0.01617,
+ 620n, -0.0002801,
+ 621n, -0.01684,
+ 622n, -0.03288,
+ 623n, -0.04781,
+ 624n, -0.06109,
+ 625n, -0.07224,
+ 626n, -0.08086,
+ 627n, -0.08667,
+ 628n, -0.08951,
+ 629n, -0.08931,
+ 630n, -0.08616,
+ 631n, -0.08022,
+ 632n, -0.0718,
+ 633n, -0.06126,
+ 634n, -0.04905,
+ 635n, -0.03568,
+ 636n, -0.02169,
+ 637n, -0.007594,
+ 638n, 0.006066,
+ 639n, 0.0188,
+ 640n, 0.03018,
+ 641n, 0.03982,
+ 642n, 0.04744,
+ 643n, 0.05282,
+ 644n, 0.05585,
+ 645n, 0.0565,
+ 646n, 0.05481,
+ 647n, 0.05093,
+ 648n, 0.04504,
+ 649n, 0.0374,
+ 650n, 0.02829,
+ 651n, 0.01802,
+ 652n, 0.00693,
+ 653n, -0.004667,
+ 654n, -0.01646,
+ 655n, -0.02816,
+ 656n, -0.03952,
+ 657n, -0.05032,
+ 658n, -0.06038,
+ 659n, -0.06956,
+ 660n, -0.07777,
+ 661n, -0.08494,
+ 662n, -0.09105,
+ 663n, -0.09607,
+ 664n, -0.1,
+ 665n, -0.103,
+ 666n, -0.1049,
+ 667n, -0.1058,
+ 668n, -0.1058,
+ 669n, -0.1049,
+ 670n, -0.1031,
+ 671n, -0.1005,
+ 672n, -0.097,
+ 673n, -0.09268,
+ 674n, -0.08755,
+ 675n, -0.08165,
+ 676n, -0.07501,
+ 677n, -0.06768,
+ 678n, -0.05973,
+ 679n, -0.05126,
+ 680n, -0.04236,
+ 681n, -0.03317,
+ 682n, -0.02383,
+ 683n, -0.0145,
+ 684n, -0.005333,
+ 685n, 0.003489,
+ 686n, 0.0118,
+ 687n, 0.01945,
+ 688n, 0.0263,
+ 689n, 0.03223,
+ 690n, 0.03715,
+ 691n, 0.04102,
+ 692n, 0.04382,
+ 693n, 0.04557,
+ 694n, 0.04633,
+ 695n, 0.04621,
+ 696n, 0.04535,
+ 697n, 0.04389,
+ 698n, 0.04203,
+ 699n, 0.03995,
+ 700n, 0.03785,
+ 701n, 0.03592,
+ 702n, 0.03432,
+ 703n, 0.03319,
+ 704n, 0.03263,
+ 705n, 0.03272,
+ 706n, 0.03346,
+ 707n, 0.03482,
+ 708n, 0.03671,
+ 709n, 0.03899,
+ 710n, 0.04148,
+ 711n, 0.04398,
+ 712n, 0.04623,
+ 713n, 0.04798,
+ 714n, 0.04895,
+ 715n, 0.0489,
+ 716n, 0.0476,
+ 717n, 0.04485,
+ 718n, 0.0405,
+ 719n, 0.03446,
+ 720n, 0.02673,
+ 721n, 0.01735,
+ 722n, 0.006465,
+ 723n, -0.005723,
+ 724n, -0.01893,
+ 725n, -0.03281,
+ 726n, -0.04695,
+ 727n, -0.06092,
+ 728n, -0.07425,
+ 729n, -0.08647,
+ 730n, -0.0971,
+ 731n, -0.1057,
+ 732n, -0.112,
+ 733n, -0.1155,
+ 734n, -0.1161,
+ 735n, -0.1137,
+ 736n, -0.1082,
+ 737n, -0.09968,
+ 738n, -0.08841,
+ 739n, -0.07466,
+ 740n, -0.05885,
+ 741n, -0.04148,
+ 742n, -0.02312,
+ 743n, -0.004389,
+ 744n, 0.01406,
+ 745n, 0.03159,
+ 746n, 0.04756,
+ 747n, 0.06141,
+ 748n, 0.07261,
+ 749n, 0.08076,
+ 750n, 0.08556,
+ 751n, 0.08683,
+ 752n, 0.08454,
+ 753n, 0.07878,
+ 754n, 0.06978,
+ 755n, 0.05791,
+ 756n, 0.04366,
+ 757n, 0.02759,
+ 758n, 0.01036,
+ 759n, -0.007315,
+ 760n, -0.02471,
+ 761n, -0.0411,
+ 762n, -0.0558,
+ 763n, -0.06817,
+ 764n, -0.07768,
+ 765n, -0.08388,
+ 766n, -0.08646,
+ 767n, -0.08526,
+ 768n, -0.08023,
+ 769n, -0.07149,
+ 770n, -0.0593,
+ 771n, -0.04402,
+ 772n, -0.02615,
+ 773n, -0.00626,
+ 774n, 0.01499,
+ 775n, 0.03692,
+ 776n, 0.05881,
+ 777n, 0.07998,
+ 778n, 0.09976,
+ 779n, 0.1176,
+ 780n, 0.1328,
+ 781n, 0.1452,
+ 782n, 0.1543,
+ 783n, 0.16,
+ 784n, 0.1622,
+ 785n, 0.1608,
+ 786n, 0.1561,
+ 787n, 0.1483,
+ 788n, 0.1377,
+ 789n, 0.1246,
+ 790n, 0.1096,
+ 791n, 0.0931,
+ 792n, 0.07552,
+ 793n, 0.05738,
+ 794n, 0.03911,
+ 795n, 0.02115,
+ 796n, 0.003867,
+ 797n, -0.01241,
+ 798n, -0.0274,
+ 799n, -0.04089,
+ 800n, -0.05271,
+ 801n, -0.06274,
+ 802n, -0.07091,
+ 803n, -0.0772,
+ 804n, -0.0816,
+ 805n, -0.08416,
+ 806n, -0.08493,
+ 807n, -0.08399,
+ 808n, -0.08144,
+ 809n, -0.07739,
+ 810n, -0.07197,
+ 811n, -0.06532,
+ 812n, -0.0576,
+ 813n, -0.04898,
+ 814n, -0.03967,
+ 815n, -0.02987,
+ 816n, -0.01982,
+ 817n, -0.009772,
+ 818n, 2.685e-06,
+ 819n, 0.00923,
+ 820n, 0.01763,
+ 821n, 0.02494,
+ 822n, 0.03089,
+ 823n, 0.03526,
+ 824n, 0.03786,
+ 825n, 0.03856,
+ 826n, 0.03728,
+ 827n, 0.034,
+ 828n, 0.0288,
+ 829n, 0.02182,
+ 830n, 0.01328,
+ 831n, 0.003477,
+ 832n, -0.007228,
+ 833n, -0.01842,
+ 834n, -0.02966,
+ 835n, -0.04046,
+ 836n, -0.05037,
+ 837n, -0.05894,
+ 838n, -0.06575,
+ 839n, -0.07049,
+ 840n, -0.07288,
+ 841n, -0.07277,
+ 842n, -0.07011,
+ 843n, -0.06497,
+ 844n, -0.05752,
+ 845n, -0.04806,
+ 846n, -0.03698,
+ 847n, -0.02474,
+ 848n, -0.01189,
+ 849n, 0.0009848,
+ 850n, 0.01331,
+ 851n, 0.0245,
+ 852n, 0.03403,
+ 853n, 0.04143,
+ 854n, 0.04634,
+ 855n, 0.0485,
+ 856n, 0.04778,
+ 857n, 0.04418,
+ 858n, 0.03785,
+ 859n, 0.02907,
+ 860n, 0.01821,
+ 861n, 0.005783,
+ 862n, -0.007651,
+ 863n, -0.02147,
+ 864n, -0.03502,
+ 865n, -0.04769,
+ 866n, -0.05887,
+ 867n, -0.06804,
+ 868n, -0.07479,
+ 869n, -0.0788,
+ 870n, -0.07989,
+ 871n, -0.07802,
+ 872n, -0.07328,
+ 873n, -0.06591,
+ 874n, -0.05625,
+ 875n, -0.04475,
+ 876n, -0.03193,
+ 877n, -0.01836,
+ 878n, -0.004625,
+ 879n, 0.008703,
+ 880n, 0.02109,
+ 881n, 0.03209,
+ 882n, 0.04133,
+ 883n, 0.04856,
+ 884n, 0.05366,
+ 885n, 0.05661,
+ 886n, 0.05753,
+ 887n, 0.05668,
+ 888n, 0.05437,
+ 889n, 0.05103,
+ 890n, 0.0471,
+ 891n, 0.04309,
+ 892n, 0.03946,
+ 893n, 0.03666,
+ 894n, 0.03506,
+ 895n, 0.03498,
+ 896n, 0.03659,
+ 897n, 0.03996,
+ 898n, 0.04506,
+ 899n, 0.05172,
+ 900n, 0.05964,
+ 901n, 0.06847,
+ 902n, 0.07773,
+ 903n, 0.08692,
+ 904n, 0.0955,
+ 905n, 0.103,
+ 906n, 0.1088,
+ 907n, 0.1126,
+ 908n, 0.1139,
+ 909n, 0.1126,
+ 910n, 0.1086,
+ 911n, 0.1017,
+ 912n, 0.0923,
+ 913n, 0.08049,
+ 914n, 0.06669,
+ 915n, 0.05137,
+ 916n, 0.03506,
+ 917n, 0.01835,
+ 918n, 0.001822,
+ 919n, -0.01393,
+ 920n, -0.02838,
+ 921n, -0.04105,
+ 922n, -0.05156,
+ 923n, -0.05963,
+ 924n, -0.06512,
+ 925n, -0.06798,
+ 926n, -0.06831,
+ 927n, -0.0663,
+ 928n, -0.06225,
+ 929n, -0.05656,
+ 930n, -0.04965,
+ 931n, -0.042,
+ 932n, -0.03408,
+ 933n, -0.02637,
+ 934n, -0.01927,
+ 935n, -0.01315,
+ 936n, -0.008269,
+ 937n, -0.004815,
+ 938n, -0.002868,
+ 939n, -0.002406,
+ 940n, -0.003313,
+ 941n, -0.005385,
+ 942n, -0.008347,
+ 943n, -0.01187,
+ 944n, -0.01559,
+ 945n, -0.01914,
+ 946n, -0.02214,
+ 947n, -0.02427,
+ 948n, -0.02525,
+ 949n, -0.02487,
+ 950n, -0.02297,
+ 951n, -0.01953,
+ 952n, -0.01456,
+ 953n, -0.008197,
+ 954n, -0.0006371,
+ 955n, 0.007851,
+ 956n, 0.01695,
+ 957n, 0.02629,
+ 958n, 0.0355,
+ 959n, 0.04419,
+ 960n, 0.05202,
+ 961n, 0.05864,
+ 962n, 0.06377,
+ 963n, 0.06721,
+ 964n, 0.06878,
+ 965n, 0.06842,
+ 966n, 0.06611,
+ 967n, 0.06193,
+ 968n, 0.056,
+ 969n, 0.0485,
+ 970n, 0.03968,
+ 971n, 0.02981,
+ 972n, 0.01918,
+ 973n, 0.008095,
+ 974n, -0.003129,
+ 975n, -0.0142,
+ 976n, -0.02483,
+ 977n, -0.03478,
+ 978n, -0.04383,
+ 979n, -0.05178,
+ 980n, -0.0585,
+ 981n, -0.06387,
+ 982n, -0.06781,
+ 983n, -0.07029,
+ 984n, -0.0713,
+ 985n, -0.07085,
+ 986n, -0.06901,
+ 987n, -0.06584,
+ 988n, -0.06144,
+ 989n, -0.05593,
+ 990n, -0.04946,
+ 991n, -0.04219,
+ 992n, -0.03431,
+ 993n, -0.02601,
+ 994n, -0.01754,
+ 995n, -0.009107,
+ 996n, -0.0009766,
+ 997n, 0.006601,
+ 998n, 0.01337,
+ 999n, 0.0191,
+ 1000n, 0.02355,
+ 1001n, 0.02652,
+ 1002n, 0.02787,
+ 1003n, 0.02747,
+ 1004n, 0.02528,
+ 1005n, 0.0213,
+ 1006n, 0.01562,
+ 1007n, 0.008385,
+ 1008n, -0.0001683,
+ 1009n, -0.009746,
+ 1010n, -0.01999,
+ 1011n, -0.03049,
+ 1012n, -0.0408,
+ 1013n, -0.05045,
+ 1014n, -0.05897,
+ 1015n, -0.06594,
+ 1016n, -0.07093,
+ 1017n, -0.07361,
+ 1018n, -0.07372,
+ 1019n, -0.07109,
+ 1020n, -0.06568,
+ 1021n, -0.05756,
+ 1022n, -0.04689,
+ 1023n, -0.03399,
+ 1024n, -0.01927,
+ 1025n, -0.003211,
+ 1026n, 0.01359,
+ 1027n, 0.03052,
+ 1028n, 0.04693,
+ 1029n, 0.06216,
+ 1030n, 0.07562,
+ 1031n, 0.08674,
+ 1032n, 0.09507,
+ 1033n, 0.1003,
+ 1034n, 0.1021,
+ 1035n, 0.1005,
+ 1036n, 0.09548,
+ 1037n, 0.08732,
+ 1038n, 0.07634,
+ 1039n, 0.06301,
+ 1040n, 0.04789,
+ 1041n, 0.03162,
+ 1042n, 0.01488,
+ 1043n, -0.001617,
+ 1044n, -0.01721,
+ 1045n, -0.03126,
+ 1046n, -0.04324,
+ 1047n, -0.0527,
+ 1048n, -0.05935,
+ 1049n, -0.06301,
+ 1050n, -0.06367,
+ 1051n, -0.06145,
+ 1052n, -0.05662,
+ 1053n, -0.04957,
+ 1054n, -0.04079,
+ 1055n, -0.03087,
+ 1056n, -0.02041,
+ 1057n, -0.01006,
+ 1058n, -0.0004281,
+ 1059n, 0.007901,
+ 1060n, 0.01443,
+ 1061n, 0.01877,
+ 1062n, 0.02063,
+ 1063n, 0.01987,
+ 1064n, 0.01648,
+ 1065n, 0.01059,
+ 1066n, 0.002437,
+ 1067n, -0.007594,
+ 1068n, -0.01905,
+ 1069n, -0.03139,
+ 1070n, -0.04405,
+ 1071n, -0.05644,
+ 1072n, -0.068,
+ 1073n, -0.0782,
+ 1074n, -0.08659,
+ 1075n, -0.09281,
+ 1076n, -0.09659,
+ 1077n, -0.0978,
+ 1078n, -0.09643,
+ 1079n, -0.09256,
+ 1080n, -0.08641,
+ 1081n, -0.07829,
+ 1082n, -0.06857,
+ 1083n, -0.0577,
+ 1084n, -0.04614,
+ 1085n, -0.03438,
+ 1086n, -0.02288,
+ 1087n, -0.01208,
+ 1088n, -0.002329,
+ 1089n, 0.006058,
+ 1090n, 0.01287,
+ 1091n, 0.01799,
+ 1092n, 0.02136,
+ 1093n, 0.02306,
+ 1094n, 0.02319,
+ 1095n, 0.02195,
+ 1096n, 0.01959,
+ 1097n, 0.01636,
+ 1098n, 0.01256,
+ 1099n, 0.008467,
+ 1100n, 0.004335,
+ 1101n, 0.0003889,
+ 1102n, -0.003197,
+ 1103n, -0.006301,
+ 1104n, -0.008861,
+ 1105n, -0.01087,
+ 1106n, -0.01238,
+ 1107n, -0.01348,
+ 1108n, -0.01431,
+ 1109n, -0.01501,
+ 1110n, -0.01574,
+ 1111n, -0.01665,
+ 1112n, -0.01787,
+ 1113n, -0.0195,
+ 1114n, -0.02159,
+ 1115n, -0.02414,
+ 1116n, -0.02712,
+ 1117n, -0.0304,
+ 1118n, -0.03385,
+ 1119n, -0.03726,
+ 1120n, -0.04042,
+ 1121n, -0.04307,
+ 1122n, -0.04497,
+ 1123n, -0.04589,
+ 1124n, -0.04561,
+ 1125n, -0.04397,
+ 1126n, -0.04085,
+ 1127n, -0.03621,
+ 1128n, -0.03006,
+ 1129n, -0.02249,
+ 1130n, -0.01368,
+ 1131n, -0.003852,
+ 1132n, 0.006699,
+ 1133n, 0.01763,
+ 1134n, 0.02859,
+ 1135n, 0.03917,
+ 1136n, 0.04899,
+ 1137n, 0.0577,
+ 1138n, 0.06497,
+ 1139n, 0.07053,
+ 1140n, 0.07417,
+ 1141n, 0.07576,
+ 1142n, 0.07528,
+ 1143n, 0.07275,
+ 1144n, 0.06832,
+ 1145n, 0.0622,
+ 1146n, 0.05466,
+ 1147n, 0.04607,
+ 1148n, 0.03681,
+ 1149n, 0.0273,
+ 1150n, 0.01798,
+ 1151n, 0.009273,
+ 1152n, 0.001577,
+ 1153n, -0.004747,
+ 1154n, -0.009397,
+ 1155n, -0.01214,
+ 1156n, -0.01282,
+ 1157n, -0.01136,
+ 1158n, -0.007788,
+ 1159n, -0.002185,
+ 1160n, 0.005265,
+ 1161n, 0.01431,
+ 1162n, 0.02465,
+ 1163n, 0.03593,
+ 1164n, 0.04774,
+ 1165n, 0.05969,
+ 1166n, 0.07136,
+ 1167n, 0.08234,
+ 1168n, 0.09227,
+ 1169n, 0.1008,
+ 1170n, 0.1077,
+ 1171n, 0.1126,
+ 1172n, 0.1155,
+ 1173n, 0.1163,
+ 1174n, 0.1148,
+ 1175n, 0.1113,
+ 1176n, 0.1057,
+ 1177n, 0.09837,
+ 1178n, 0.08941,
+ 1179n, 0.07912,
+ 1180n, 0.06783,
+ 1181n, 0.05587,
+ 1182n, 0.04357,
+ 1183n, 0.0313,
+ 1184n, 0.01938,
+ 1185n, 0.008126,
+ 1186n, -0.002163,
+ 1187n, -0.01124,
+ 1188n, -0.0189,
+ 1189n, -0.02498,
+ 1190n, -0.02937,
+ 1191n, -0.03203,
+ 1192n, -0.03296,
+ 1193n, -0.03221,
+ 1194n, -0.02991,
+ 1195n, -0.02619,
+ 1196n, -0.02126,
+ 1197n, -0.01535,
+ 1198n, -0.008712,
+ 1199n, -0.001625,
+ 1200n, 0.005629,
+ 1201n, 0.01277,
+ 1202n, 0.01952,
+ 1203n, 0.02562,
+ 1204n, 0.03086,
+ 1205n, 0.03503,
+ 1206n, 0.03798,
+ 1207n, 0.03959,
+ 1208n, 0.0398,
+ 1209n, 0.03861,
+ 1210n, 0.03603,
+ 1211n, 0.03216,
+ 1212n, 0.02711,
+ 1213n, 0.02104,
+ 1214n, 0.01416,
+ 1215n, 0.006667,
+ 1216n, -0.001189,
+ 1217n, -0.00917,
+ 1218n, -0.01703,
+ 1219n, -0.02455,
+ 1220n, -0.0315,
+ 1221n, -0.03769,
+ 1222n, -0.04295,
+ 1223n, -0.04717,
+ 1224n, -0.05025,
+ 1225n, -0.05214,
+ 1226n, -0.05283,
+ 1227n, -0.05235,
+ 1228n, -0.05076,
+ 1229n, -0.04815,
+ 1230n, -0.04464,
+ 1231n, -0.04039,
+ 1232n, -0.03554,
+ 1233n, -0.03027,
+ 1234n, -0.02474,
+ 1235n, -0.01913,
+ 1236n, -0.01359,
+ 1237n, -0.00828,
+ 1238n, -0.003327,
+ 1239n, 0.001151,
+ 1240n, 0.005058,
+ 1241n, 0.008317,
+ 1242n, 0.01087,
+ 1243n, 0.01269,
+ 1244n, 0.01376,
+ 1245n, 0.01407,
+ 1246n, 0.01365,
+ 1247n, 0.01253,
+ 1248n, 0.01075,
+ 1249n, 0.008377,
+ 1250n, 0.005464,
+ 1251n, 0.002093,
+ 1252n, -0.001655,
+ 1253n, -0.005691,
+ 1254n, -0.00992,
+ 1255n, -0.01424,
+ 1256n, -0.01855,
+ 1257n, -0.02274,
+ 1258n, -0.0267,
+ 1259n, -0.03033,
+ 1260n, -0.03352,
+ 1261n, -0.03617,
+ 1262n, -0.03821,
+ 1263n, -0.03955,
+ 1264n, -0.04013,
+ 1265n, -0.03993,
+ 1266n, -0.03891,
+ 1267n, -0.03709,
+ 1268n, -0.03451,
+ 1269n, -0.03122,
+ 1270n, -0.02731,
+ 1271n, -0.0229,
+ 1272n, -0.01811,
+ 1273n, -0.0131,
+ 1274n, -0.008045,
+ 1275n, -0.003105,
+ 1276n, 0.001542,
+ 1277n, 0.005729,
+ 1278n, 0.009303,
+ 1279n, 0.01213,
+ 1280n, 0.0141,
+ 1281n, 0.01514,
+ 1282n, 0.0152,
+ 1283n, 0.01429,
+ 1284n, 0.01243,
+ 1285n, 0.009694,
+ 1286n, 0.006191,
+ 1287n, 0.002053,
+ 1288n, -0.002564,
+ 1289n, -0.007488,
+ 1290n, -0.01254,
+ 1291n, -0.01753,
+ 1292n, -0.0223,
+ 1293n, -0.02669,
+ 1294n, -0.03057,
+ 1295n, -0.03385,
+ 1296n, -0.03646,
+ 1297n, -0.03838,
+ 1298n, -0.03962,
+ 1299n, -0.04023,
+ 1300n, -0.0403,
+ 1301n, -0.03994,
+ 1302n, -0.03927,
+ 1303n, -0.03846,
+ 1304n, -0.03765,
+ 1305n, -0.03699,
+ 1306n, -0.03661,
+ 1307n, -0.03663,
+ 1308n, -0.03713,
+ 1309n, -0.03816,
+ 1310n, -0.03974,
+ 1311n, -0.04184,
+ 1312n, -0.04441,
+ 1313n, -0.04733,
+ 1314n, -0.05049,
+ 1315n, -0.05372,
+ 1316n, -0.05686,
+ 1317n, -0.05972,
+ 1318n, -0.06213,
+ 1319n, -0.06391,
+ 1320n, -0.0649,
+ 1321n, -0.06498,
+ 1322n, -0.06405,
+ 1323n, -0.06205,
+ 1324n, -0.05895,
+ 1325n, -0.05478,
+ 1326n, -0.04958,
+ 1327n, -0.04346,
+ 1328n, -0.03653,
+ 1329n, -0.02893,
+ 1330n, -0.02084,
+ 1331n, -0.01242,
+ 1332n, -0.003856,
+ 1333n, 0.00469,
+ 1334n, 0.01306,
+ 1335n, 0.02111,
+ 1336n, 0.02872,
+ 1337n, 0.03581,
+ 1338n, 0.04231,
+ 1339n, 0.04818,
+ 1340n, 0.05341,
+ 1341n, 0.058,
+ 1342n, 0.062,
+ 1343n, 0.06543,
+ 1344n, 0.06834,
+ 1345n, 0.07078,
+ 1346n, 0.07279,
+ 1347n, 0.07443,
+ 1348n, 0.07571,
+ 1349n, 0.07666,
+ 1350n, 0.07728,
+ 1351n, 0.07755,
+ 1352n, 0.07747,
+ 1353n, 0.077,
+ 1354n, 0.0761,
+ 1355n, 0.07475,
+ 1356n, 0.07292,
+ 1357n, 0.07059,
+ 1358n, 0.06774,
+ 1359n, 0.06438,
+ 1360n, 0.06054,
+ 1361n, 0.05627,
+ 1362n, 0.05162,
+ 1363n, 0.04668,
+ 1364n, 0.04155,
+ 1365n, 0.03633,
+ 1366n, 0.03116,
+ 1367n, 0.02615,
+ 1368n, 0.02143,
+ 1369n, 0.0171,
+ 1370n, 0.01326,
+ 1371n, 0.01001,
+ 1372n, 0.007402,
+ 1373n, 0.005478,
+ 1374n, 0.004254,
+ 1375n, 0.003722,
+ 1376n, 0.00385,
+ 1377n, 0.004585,
+ 1378n, 0.005857,
+ 1379n, 0.007583,
+ 1380n, 0.009669,
+ 1381n, 0.01202,
+ 1382n, 0.01454,
+ 1383n, 0.01713,
+ 1384n, 0.01972,
+ 1385n, 0.02222,
+ 1386n, 0.02458,
+ 1387n, 0.02676,
+ 1388n, 0.02872,
+ 1389n, 0.03043,
+ 1390n, 0.03188,
+ 1391n, 0.03308,
+ 1392n, 0.03402,
+ 1393n, 0.0347,
+ 1394n, 0.03512,
+ 1395n, 0.03528,
+ 1396n, 0.03517,
+ 1397n, 0.03478,
+ 1398n, 0.03409,
+ 1399n, 0.03307,
+ 1400n, 0.03171,
+ 1401n, 0.02998,
+ 1402n, 0.02786,
+ 1403n, 0.02534,
+ 1404n, 0.02243,
+ 1405n, 0.01913,
+ 1406n, 0.01548,
+ 1407n, 0.01154,
+ 1408n, 0.007383,
+ 1409n, 0.00309,
+ 1410n, -0.001226,
+ 1411n, -0.005445,
+ 1412n, -0.009437,
+ 1413n, -0.01307,
+ 1414n, -0.01623,
+ 1415n, -0.01879,
+ 1416n, -0.02066,
+ 1417n, -0.02177,
+ 1418n, -0.02208,
+ 1419n, -0.02159,
+ 1420n, -0.02035,
+ 1421n, -0.01841,
+ 1422n, -0.0159,
+ 1423n, -0.01296,
+ 1424n, -0.009769,
+ 1425n, -0.006519,
+ 1426n, -0.003419,
+ 1427n, -0.0006812,
+ 1428n, 0.001494,
+ 1429n, 0.002923,
+ 1430n, 0.003453,
+ 1431n, 0.002967,
+ 1432n, 0.001394,
+ 1433n, -0.001287,
+ 1434n, -0.005045,
+ 1435n, -0.009797,
+ 1436n, -0.01541,
+ 1437n, -0.02171,
+ 1438n, -0.02848,
+ 1439n, -0.03549,
+ 1440n, -0.04248,
+ 1441n, -0.04921,
+ 1442n, -0.05543,
+ 1443n, -0.06092,
+ 1444n, -0.06549,
+ 1445n, -0.06902,
+ 1446n, -0.0714,
+ 1447n, -0.0726,
+ 1448n, -0.07264,
+ 1449n, -0.07158,
+ 1450n, -0.06955,
+ 1451n, -0.06672,
+ 1452n, -0.06325,
+ 1453n, -0.05938,
+ 1454n, -0.0553,
+ 1455n, -0.05122,
+ 1456n, -0.04733,
+ 1457n, -0.04378,
+ 1458n, -0.04069,
+ 1459n, -0.0381,
+ 1460n, -0.03603,
+ 1461n, -0.03444,
+ 1462n, -0.03323,
+ 1463n, -0.03226,
+ 1464n, -0.03135,
+ 1465n, -0.03031,
+ 1466n, -0.02892,
+ 1467n, -0.02697,
+ 1468n, -0.02429,
+ 1469n, -0.02071,
+ 1470n, -0.01613,
+ 1471n, -0.01051,
+ 1472n, -0.003851,
+ 1473n, 0.003749,
+ 1474n, 0.01214,
+ 1475n, 0.02109,
+ 1476n, 0.03032,
+ 1477n, 0.03951,
+ 1478n, 0.04828,
+ 1479n, 0.05625,
+ 1480n, 0.06305,
+ 1481n, 0.06831,
+ 1482n, 0.07172,
+ 1483n, 0.07301,
+ 1484n, 0.07198,
+ 1485n, 0.06855,
+ 1486n, 0.06269,
+ 1487n, 0.05449,
+ 1488n, 0.04414,
+ 1489n, 0.03191,
+ 1490n, 0.01816,
+ 1491n, 0.003323,
+ 1492n, -0.01212,
+ 1493n, -0.02765,
+ 1494n, -0.04273,
+ 1495n, -0.05686,
+ 1496n, -0.06954,
+ 1497n, -0.08033,
+ 1498n, -0.08887,
+ 1499n, -0.09489,
+ 1500n, -0.09819,
+ 1501n, -0.0987,
+ 1502n, -0.09643,
+ 1503n, -0.09152,
+ 1504n, -0.08419,
+ 1505n, -0.07475,
+ 1506n, -0.06357,
+ 1507n, -0.05109,
+ 1508n, -0.03777,
+ 1509n, -0.02411,
+ 1510n, -0.01056,
+ 1511n, 0.002396,
+ 1512n, 0.01436,
+ 1513n, 0.02498,
+ 1514n, 0.03395,
+ 1515n, 0.04106,
+ 1516n, 0.04618,
+ 1517n, 0.04925,
+ 1518n, 0.05029,
+ 1519n, 0.04941,
+ 1520n, 0.04676,
+ 1521n, 0.04255,
+ 1522n, 0.03704,
+ 1523n, 0.03051,
+ 1524n, 0.02327,
+ 1525n, 0.01562,
+ 1526n, 0.007842,
+ 1527n, 0.0002215,
+ 1528n, -0.006995,
+ 1529n, -0.01359,
+ 1530n, -0.01939,
+ 1531n, -0.02425,
+ 1532n, -0.02806,
+ 1533n, -0.03077,
+ 1534n, -0.03234,
+ 1535n, -0.03277,
+ 1536n, -0.03209,
+ 1537n, -0.03035,
+ 1538n, -0.02762,
+ 1539n, -0.02397,
+ 1540n, -0.01949,
+ 1541n, -0.01429,
+ 1542n, -0.008471,
+ 1543n, -0.002146,
+ 1544n, 0.004568,
+ 1545n, 0.01155,
+ 1546n, 0.01866,
+ 1547n, 0.02578,
+ 1548n, 0.03277,
+ 1549n, 0.03948,
+ 1550n, 0.04576,
+ 1551n, 0.05147,
+ 1552n, 0.05647,
+ 1553n, 0.06062,
+ 1554n, 0.0638,
+ 1555n, 0.06591,
+ 1556n, 0.06686,
+ 1557n, 0.06661,
+ 1558n, 0.06512,
+ 1559n, 0.06242,
+ 1560n, 0.05855,
+ 1561n, 0.05361,
+ 1562n, 0.04772,
+ 1563n, 0.04105,
+ 1564n, 0.03379,
+ 1565n, 0.02616,
+ 1566n, 0.0184,
+ 1567n, 0.01074,
+ 1568n, 0.00344,
+ 1569n, -0.003284,
+ 1570n, -0.00922,
+ 1571n, -0.01419,
+ 1572n, -0.01805,
+ 1573n, -0.02071,
+ 1574n, -0.02212,
+ 1575n, -0.02227,
+ 1576n, -0.02122,
+ 1577n, -0.01907,
+ 1578n, -0.01595,
+ 1579n, -0.01202,
+ 1580n, -0.007491,
+ 1581n, -0.002567,
+ 1582n, 0.002539,
+ 1583n, 0.007619,
+ 1584n, 0.01248,
+ 1585n, 0.01696,
+ 1586n, 0.02093,
+ 1587n, 0.02428,
+ 1588n, 0.02697,
+ 1589n, 0.02898,
+ 1590n, 0.03035,
+ 1591n, 0.03113,
+ 1592n, 0.03142,
+ 1593n, 0.03133,
+ 1594n, 0.03098,
+ 1595n, 0.03051,
+ 1596n, 0.03003,
+ 1597n, 0.02964,
+ 1598n, 0.02943,
+ 1599n, 0.02944,
+ 1600n, 0.02968,
+ 1601n, 0.03012,
+ 1602n, 0.03071,
+ 1603n, 0.03135,
+ 1604n, 0.0319,
+ 1605n, 0.03224,
+ 1606n, 0.0322,
+ 1607n, 0.03163,
+ 1608n, 0.03039,
+ 1609n, 0.02837,
+ 1610n, 0.02546,
+ 1611n, 0.02162,
+ 1612n, 0.01686,
+ 1613n, 0.01121,
+ 1614n, 0.004784,
+ 1615n, -0.002272,
+ 1616n, -0.009763,
+ 1617n, -0.01746,
+ 1618n, -0.02509,
+ 1619n, -0.03239,
+ 1620n, -0.03908,
+ 1621n, -0.04489,
+ 1622n, -0.04958,
+ 1623n, -0.05295,
+ 1624n, -0.05484,
+ 1625n, -0.05517,
+ 1626n, -0.05389,
+ 1627n, -0.05106,
+ 1628n, -0.04679,
+ 1629n, -0.04124,
+ 1630n, -0.03466,
+ 1631n, -0.02732,
+ 1632n, -0.01955,
+ 1633n, -0.01167,
+ 1634n, -0.004048,
+ 1635n, 0.002993,
+ 1636n, 0.009139,
+ 1637n, 0.01412,
+ 1638n, 0.01773,
+ 1639n, 0.0198,
+ 1640n, 0.02026,
+ 1641n, 0.01911,
+ 1642n, 0.01641,
+ 1643n, 0.01231,
+ 1644n, 0.007026,
+ 1645n, 0.0008117,
+ 1646n, -0.006019,
+ 1647n, -0.01313,
+ 1648n, -0.02017,
+ 1649n, -0.02679,
+ 1650n, -0.03266,
+ 1651n, -0.03748,
+ 1652n, -0.04102,
+ 1653n, -0.04308,
+ 1654n, -0.04354,
+ 1655n, -0.04235,
+ 1656n, -0.03953,
+ 1657n, -0.03518,
+ 1658n, -0.02945,
+ 1659n, -0.02256,
+ 1660n, -0.01479,
+ 1661n, -0.006422,
+ 1662n, 0.002213,
+ 1663n, 0.01079,
+ 1664n, 0.01898,
+ 1665n, 0.0265,
+ 1666n, 0.03306,
+ 1667n, 0.03845,
+ 1668n, 0.04249,
+ 1669n, 0.04508,
+ 1670n, 0.04614,
+ 1671n, 0.0457,
+ 1672n, 0.04381,
+ 1673n, 0.04058,
+ 1674n, 0.03618,
+ 1675n, 0.0308,
+ 1676n, 0.02465,
+ 1677n, 0.01799,
+ 1678n, 0.01105,
+ 1679n, 0.004058,
+ 1680n, -0.002749,
+ 1681n, -0.009179,
+ 1682n, -0.01506,
+ 1683n, -0.02026,
+ 1684n, -0.02468,
+ 1685n, -0.02827,
+ 1686n, -0.031,
+ 1687n, -0.03289,
+ 1688n, -0.034,
+ 1689n, -0.03438,
+ 1690n, -0.03416,
+ 1691n, -0.03342,
+ 1692n, -0.03231,
+ 1693n, -0.03094,
+ 1694n, -0.02944,
+ 1695n, -0.02792,
+ 1696n, -0.02648,
+ 1697n, -0.0252,
+ 1698n, -0.02416,
+ 1699n, -0.02341,
+ 1700n, -0.02297,
+ 1701n, -0.02285,
+ 1702n, -0.02306,
+ 1703n, -0.02356,
+ 1704n, -0.02432,
+ 1705n, -0.0253,
+ 1706n, -0.02644,
+ 1707n, -0.02769,
+ 1708n, -0.02898,
+ 1709n, -0.03025,
+ 1710n, -0.03143,
+ 1711n, -0.03247,
+ 1712n, -0.03331,
+ 1713n, -0.03389,
+ 1714n, -0.03418,
+ 1715n, -0.03413,
+ 1716n, -0.0337,
+ 1717n, -0.03287,
+ 1718n, -0.03161,
+ 1719n, -0.02992,
+ 1720n, -0.02778,
+ 1721n, -0.0252,
+ 1722n, -0.02219,
+ 1723n, -0.01878,
+ 1724n, -0.01498,
+ 1725n, -0.01085,
+ 1726n, -0.006444,
+ 1727n, -0.001815,
+ 1728n, 0.002962,
+ 1729n, 0.007806,
+ 1730n, 0.01263,
+ 1731n, 0.01735,
+ 1732n, 0.02186,
+ 1733n, 0.02608,
+ 1734n, 0.02991,
+ 1735n, 0.03328,
+ 1736n, 0.03612,
+ 1737n, 0.03836,
+ 1738n, 0.03998,
+ 1739n, 0.04094,
+ 1740n, 0.04125,
+ 1741n, 0.04092,
+ 1742n, 0.04,
+ 1743n, 0.03855,
+ 1744n, 0.03665,
+ 1745n, 0.0344,
+ 1746n, 0.0319,
+ 1747n, 0.02927,
+ 1748n, 0.02662,
+ 1749n, 0.02409,
+ 1750n, 0.02176,
+ 1751n, 0.01976,
+ 1752n, 0.01815,
+ 1753n, 0.017,
+ 1754n, 0.01633,
+ 1755n, 0.01617,
+ 1756n, 0.01648,
+ 1757n, 0.01723,
+ 1758n, 0.01833,
+ 1759n, 0.01969,
+ 1760n, 0.02118,
+ 1761n, 0.02268,
+ 1762n, 0.02404,
+ 1763n, 0.02511,
+ 1764n, 0.02576,
+ 1765n, 0.02584,
+ 1766n, 0.02526,
+ 1767n, 0.02393,
+ 1768n, 0.02178,
+ 1769n, 0.0188,
+ 1770n, 0.015,
+ 1771n, 0.01045,
+ 1772n, 0.005245,
+ 1773n, -0.0004889,
+ 1774n, -0.006577,
+ 1775n, -0.01282,
+ 1776n, -0.019,
+ 1777n, -0.02487,
+ 1778n, -0.0302,
+ 1779n, -0.03474,
+ 1780n, -0.03827,
+ 1781n, -0.04058,
+ 1782n, -0.0415,
+ 1783n, -0.04089,
+ 1784n, -0.03868,
+ 1785n, -0.03482,
+ 1786n, -0.02934,
+ 1787n, -0.02231,
+ 1788n, -0.01387,
+ 1789n, -0.004208,
+ 1790n, 0.006436,
+ 1791n, 0.01778,
+ 1792n, 0.02952,
+ 1793n, 0.04131,
+ 1794n, 0.0528,
+ 1795n, 0.06365,
+ 1796n, 0.0735,
+ 1797n, 0.08206,
+ 1798n, 0.08904,
+ 1799n, 0.0942,
+ 1800n, 0.09737,
+ 1801n, 0.09842,
+ 1802n, 0.0973,
+ 1803n, 0.09403,
+ 1804n, 0.0887,
+ 1805n, 0.08145,
+ 1806n, 0.07251,
+ 1807n, 0.06214,
+ 1808n, 0.05067,
+ 1809n, 0.03844,
+ 1810n, 0.02584,
+ 1811n, 0.01326,
+ 1812n, 0.001096,
+ 1813n, -0.01028,
+ 1814n, -0.02052,
+ 1815n, -0.02931,
+ 1816n, -0.0364,
+ 1817n, -0.04157,
+ 1818n, -0.04468,
+ 1819n, -0.04568,
+ 1820n, -0.04457,
+ 1821n, -0.04142,
+ 1822n, -0.03637,
+ 1823n, -0.02964,
+ 1824n, -0.02149,
+ 1825n, -0.01223,
+ 1826n, -0.002221,
+ 1827n, 0.008161,
+ 1828n, 0.01852,
+ 1829n, 0.02848,
+ 1830n, 0.03763,
+ 1831n, 0.04565,
+ 1832n, 0.05219,
+ 1833n, 0.05699,
+ 1834n, 0.05983,
+ 1835n, 0.06056,
+ 1836n, 0.05908,
+ 1837n, 0.05538,
+ 1838n, 0.04952,
+ 1839n, 0.04162,
+ 1840n, 0.03185,
+ 1841n, 0.02049,
+ 1842n, 0.007811,
+ 1843n, -0.005826,
+ 1844n, -0.02005,
+ 1845n, -0.03447,
+ 1846n, -0.04867,
+ 1847n, -0.06227,
+ 1848n, -0.07488,
+ 1849n, -0.08615,
+ 1850n, -0.09578,
+ 1851n, -0.1035,
+ 1852n, -0.1091,
+ 1853n, -0.1125,
+ 1854n, -0.1136,
+ 1855n, -0.1124,
+ 1856n, -0.109,
+ 1857n, -0.1036,
+ 1858n, -0.0963,
+ 1859n, -0.08749,
+ 1860n, -0.07745,
+ 1861n, -0.06654,
+ 1862n, -0.05515,
+ 1863n, -0.04367,
+ 1864n, -0.03249,
+ 1865n, -0.02198,
+ 1866n, -0.01249,
+ 1867n, -0.004306,
+ 1868n, 0.002332,
+ 1869n, 0.007247,
+ 1870n, 0.01034,
+ 1871n, 0.01157,
+ 1872n, 0.01101,
+ 1873n, 0.008761,
+ 1874n, 0.005031,
+ 1875n, 7.266e-05,
+ 1876n, -0.005805,
+ 1877n, -0.01226,
+ 1878n, -0.01891,
+ 1879n, -0.02538,
+ 1880n, -0.03131,
+ 1881n, -0.03633,
+ 1882n, -0.04016,
+ 1883n, -0.04252,
+ 1884n, -0.04324,
+ 1885n, -0.04219,
+ 1886n, -0.03935,
+ 1887n, -0.03477,
+ 1888n, -0.02856,
+ 1889n, -0.02096,
+ 1890n, -0.01222,
+ 1891n, -0.00269,
+ 1892n, 0.007259,
+ 1893n, 0.01722,
+ 1894n, 0.02679,
+ 1895n, 0.03555,
+ 1896n, 0.04313,
+ 1897n, 0.04921,
+ 1898n, 0.0535,
+ 1899n, 0.0558,
+ 1900n, 0.05601,
+ 1901n, 0.05409,
+ 1902n, 0.05009,
+ 1903n, 0.04416,
+ 1904n, 0.03653,
+ 1905n, 0.02749,
+ 1906n, 0.0174,
+ 1907n, 0.006646,
+ 1908n, -0.004351,
+ 1909n, -0.01517,
+ 1910n, -0.02539,
+ 1911n, -0.03465,
+ 1912n, -0.04262,
+ 1913n, -0.04903,
+ 1914n, -0.05368,
+ 1915n, -0.05647,
+ 1916n, -0.05736,
+ 1917n, -0.05642,
+ 1918n, -0.05376,
+ 1919n, -0.0496,
+ 1920n, -0.04419,
+ 1921n, -0.03783,
+ 1922n, -0.03084,
+ 1923n, -0.02356,
+ 1924n, -0.01633,
+ 1925n, -0.009429,
+ 1926n, -0.003132,
+ 1927n, 0.002354,
+ 1928n, 0.006881,
+ 1929n, 0.01037,
+ 1930n, 0.0128,
+ 1931n, 0.01423,
+ 1932n, 0.01477,
+ 1933n, 0.01459,
+ 1934n, 0.01389,
+ 1935n, 0.01291,
+ 1936n, 0.01187,
+ 1937n, 0.01101,
+ 1938n, 0.01055,
+ 1939n, 0.01066,
+ 1940n, 0.01148,
+ 1941n, 0.01308,
+ 1942n, 0.01548,
+ 1943n, 0.01864,
+ 1944n, 0.02246,
+ 1945n, 0.02677,
+ 1946n, 0.03139,
+ 1947n, 0.03606,
+ 1948n, 0.04056,
+ 1949n, 0.04461,
+ 1950n, 0.04798,
+ 1951n, 0.05045,
+ 1952n, 0.05185,
+ 1953n, 0.05205,
+ 1954n, 0.051,
+ 1955n, 0.0487,
+ 1956n, 0.04521,
+ 1957n, 0.04068,
+ 1958n, 0.03529,
+ 1959n, 0.02928,
+ 1960n, 0.02293,
+ 1961n, 0.01654,
+ 1962n, 0.01039,
+ 1963n, 0.004764,
+ 1964n, -7.557e-05,
+ 1965n, -0.003927,
+ 1966n, -0.006639,
+ 1967n, -0.008128,
+ 1968n, -0.008383,
+ 1969n, -0.007466,
+ 1970n, -0.005511,
+ 1971n, -0.002715,
+ 1972n, 0.0006693,
+ 1973n, 0.004352,
+ 1974n, 0.008016,
+ 1975n, 0.01134,
+ 1976n, 0.01402,
+ 1977n, 0.01578,
+ 1978n, 0.01638,
+ 1979n, 0.01566,
+ 1980n, 0.01353,
+ 1981n, 0.009978,
+ 1982n, 0.005069,
+ 1983n, -0.001041,
+ 1984n, -0.00812,
+ 1985n, -0.01587,
+ 1986n, -0.02395,
+ 1987n, -0.03198,
+ 1988n, -0.03955,
+ 1989n, -0.04627,
+ 1990n, -0.05178,
+ 1991n, -0.05575,
+ 1992n, -0.05793,
+ 1993n, -0.05814,
+ 1994n, -0.05628,
+ 1995n, -0.05235,
+ 1996n, -0.04645,
+ 1997n, -0.03878,
+ 1998n, -0.02961,
+ 1999n, -0.01929
+ )
.ends if_m20dbm_c
