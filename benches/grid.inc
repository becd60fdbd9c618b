* BREAKPOINT GRID
* A timepoint every nanosecond over each clock edge and the phase edges after it, repeated
* every clock. Without it the PSP devices' Newton iterate goes to NaN on a sharp phase edge
* and the run stops with "timestep too small". The corners are 0.25 ns apart over the clock's
* own ramp, where the reset synchroniser's latches flip. It carries no current into the circuit.
vgrid grid 0 pwl(
+ 0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 3n 0 4n 0 5n 0
+ 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0
+ 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0 24n 0 25n 0 26n 0 27n 0 28n 0 29n 0
+ 30n 0 500n 0 500.25n 0 500.5n 0 500.75n 0 501n 0 501.25n 0 501.5n 0 501.75n 0 502n 0 503n 0 504n 0
+ 505n 0 506n 0 507n 0 508n 0 509n 0 510n 0 511n 0 512n 0 513n 0 514n 0 515n 0 516n 0
+ 517n 0 518n 0 519n 0 520n 0 521n 0 522n 0 523n 0 524n 0 525n 0 526n 0 527n 0 528n 0
+ 529n 0 530n 0 1u 0
+ ) r=0
rgrid grid 0 1meg

* START-UP GRID
* A corner every nanosecond through the supply ramp and every 2 ns through the bias start-up
* after PD falls, once. Latches settle their power-up state and the bias loop flips there away
* from any clock edge, and runs stopped at 0.35 us and 0.48 us into the ramp without it.
vgridstart gridstart 0 pwl(0 0
+ 31n 0 32n 0 33n 0 34n 0 35n 0 36n 0 37n 0 38n 0 39n 0 40n 0 41n 0 42n 0
+ 43n 0 44n 0 45n 0 46n 0 47n 0 48n 0 49n 0 50n 0 51n 0 52n 0 53n 0 54n 0
+ 55n 0 56n 0 57n 0 58n 0 59n 0 60n 0 61n 0 62n 0 63n 0 64n 0 65n 0 66n 0
+ 67n 0 68n 0 69n 0 70n 0 71n 0 72n 0 73n 0 74n 0 75n 0 76n 0 77n 0 78n 0
+ 79n 0 80n 0 81n 0 82n 0 83n 0 84n 0 85n 0 86n 0 87n 0 88n 0 89n 0 90n 0
+ 91n 0 92n 0 93n 0 94n 0 95n 0 96n 0 97n 0 98n 0 99n 0 100n 0 101n 0 102n 0
+ 103n 0 104n 0 105n 0 106n 0 107n 0 108n 0 109n 0 110n 0 111n 0 112n 0 113n 0 114n 0
+ 115n 0 116n 0 117n 0 118n 0 119n 0 120n 0 121n 0 122n 0 123n 0 124n 0 125n 0 126n 0
+ 127n 0 128n 0 129n 0 130n 0 131n 0 132n 0 133n 0 134n 0 135n 0 136n 0 137n 0 138n 0
+ 139n 0 140n 0 141n 0 142n 0 143n 0 144n 0 145n 0 146n 0 147n 0 148n 0 149n 0 150n 0
+ 151n 0 152n 0 153n 0 154n 0 155n 0 156n 0 157n 0 158n 0 159n 0 160n 0 161n 0 162n 0
+ 163n 0 164n 0 165n 0 166n 0 167n 0 168n 0 169n 0 170n 0 171n 0 172n 0 173n 0 174n 0
+ 175n 0 176n 0 177n 0 178n 0 179n 0 180n 0 181n 0 182n 0 183n 0 184n 0 185n 0 186n 0
+ 187n 0 188n 0 189n 0 190n 0 191n 0 192n 0 193n 0 194n 0 195n 0 196n 0 197n 0 198n 0
+ 199n 0 200n 0 201n 0 202n 0 203n 0 204n 0 205n 0 206n 0 207n 0 208n 0 209n 0 210n 0
+ 211n 0 212n 0 213n 0 214n 0 215n 0 216n 0 217n 0 218n 0 219n 0 220n 0 221n 0 222n 0
+ 223n 0 224n 0 225n 0 226n 0 227n 0 228n 0 229n 0 230n 0 231n 0 232n 0 233n 0 234n 0
+ 235n 0 236n 0 237n 0 238n 0 239n 0 240n 0 241n 0 242n 0 243n 0 244n 0 245n 0 246n 0
+ 247n 0 248n 0 249n 0 250n 0 251n 0 252n 0 253n 0 254n 0 255n 0 256n 0 257n 0 258n 0
+ 259n 0 260n 0 261n 0 262n 0 263n 0 264n 0 265n 0 266n 0 267n 0 268n 0 269n 0 270n 0
+ 271n 0 272n 0 273n 0 274n 0 275n 0 276n 0 277n 0 278n 0 279n 0 280n 0 281n 0 282n 0
+ 283n 0 284n 0 285n 0 286n 0 287n 0 288n 0 289n 0 290n 0 291n 0 292n 0 293n 0 294n 0
+ 295n 0 296n 0 297n 0 298n 0 299n 0 300n 0 301n 0 302n 0 303n 0 304n 0 305n 0 306n 0
+ 307n 0 308n 0 309n 0 310n 0 311n 0 312n 0 313n 0 314n 0 315n 0 316n 0 317n 0 318n 0
+ 319n 0 320n 0 321n 0 322n 0 323n 0 324n 0 325n 0 326n 0 327n 0 328n 0 329n 0 330n 0
+ 331n 0 332n 0 333n 0 334n 0 335n 0 336n 0 337n 0 338n 0 339n 0 340n 0 341n 0 342n 0
+ 343n 0 344n 0 345n 0 346n 0 347n 0 348n 0 349n 0 350n 0 351n 0 352n 0 353n 0 354n 0
+ 355n 0 356n 0 357n 0 358n 0 359n 0 360n 0 361n 0 362n 0 363n 0 364n 0 365n 0 366n 0
+ 367n 0 368n 0 369n 0 370n 0 371n 0 372n 0 373n 0 374n 0 375n 0 376n 0 377n 0 378n 0
+ 379n 0 380n 0 381n 0 382n 0 383n 0 384n 0 385n 0 386n 0 387n 0 388n 0 389n 0 390n 0
+ 391n 0 392n 0 393n 0 394n 0 395n 0 396n 0 397n 0 398n 0 399n 0 400n 0 401n 0 402n 0
+ 403n 0 404n 0 405n 0 406n 0 407n 0 408n 0 409n 0 410n 0 411n 0 412n 0 413n 0 414n 0
+ 415n 0 416n 0 417n 0 418n 0 419n 0 420n 0 421n 0 422n 0 423n 0 424n 0 425n 0 426n 0
+ 427n 0 428n 0 429n 0 430n 0 431n 0 432n 0 433n 0 434n 0 435n 0 436n 0 437n 0 438n 0
+ 439n 0 440n 0 441n 0 442n 0 443n 0 444n 0 445n 0 446n 0 447n 0 448n 0 449n 0 450n 0
+ 451n 0 452n 0 453n 0 454n 0 455n 0 456n 0 457n 0 458n 0 459n 0 460n 0 461n 0 462n 0
+ 463n 0 464n 0 465n 0 466n 0 467n 0 468n 0 469n 0 470n 0 471n 0 472n 0 473n 0 474n 0
+ 475n 0 476n 0 477n 0 478n 0 479n 0 480n 0 481n 0 482n 0 483n 0 484n 0 485n 0 486n 0
+ 487n 0 488n 0 489n 0 490n 0 491n 0 492n 0 493n 0 494n 0 495n 0 496n 0 497n 0 498n 0
+ 499n 0 500n 0 501n 0 502n 0 503n 0 504n 0 505n 0 506n 0 507n 0 508n 0 509n 0 510n 0
+ 511n 0 512n 0 513n 0 514n 0 515n 0 516n 0 517n 0 518n 0 519n 0 520n 0 521n 0 522n 0
+ 523n 0 524n 0 525n 0 526n 0 527n 0 528n 0 529n 0 530n 0 531n 0 532n 0 533n 0 534n 0
+ 535n 0 536n 0 537n 0 538n 0 539n 0 540n 0 541n 0 542n 0 543n 0 544n 0 545n 0 546n 0
+ 547n 0 548n 0 549n 0 550n 0 551n 0 552n 0 553n 0 554n 0 555n 0 556n 0 557n 0 558n 0
+ 559n 0 560n 0 561n 0 562n 0 563n 0 564n 0 565n 0 566n 0 567n 0 568n 0 569n 0 570n 0
+ 571n 0 572n 0 573n 0 574n 0 575n 0 576n 0 577n 0 578n 0 579n 0 580n 0 581n 0 582n 0
+ 583n 0 584n 0 585n 0 586n 0 587n 0 588n 0 589n 0 590n 0 591n 0 592n 0 593n 0 594n 0
+ 595n 0 596n 0 597n 0 598n 0 599n 0 600n 0 601n 0 602n 0 603n 0 604n 0 605n 0 606n 0
+ 607n 0 608n 0 609n 0 610n 0 611n 0 612n 0 613n 0 614n 0 615n 0 616n 0 617n 0 618n 0
+ 619n 0 620n 0 621n 0 622n 0 623n 0 624n 0 625n 0 626n 0 627n 0 628n 0 629n 0 630n 0
+ 631n 0 632n 0 633n 0 634n 0 635n 0 636n 0 637n 0 638n 0 639n 0 640n 0 641n 0 642n 0
+ 643n 0 644n 0 645n 0 646n 0 647n 0 648n 0 649n 0 650n 0 651n 0 652n 0 653n 0 654n 0
+ 655n 0 656n 0 657n 0 658n 0 659n 0 660n 0 661n 0 662n 0 663n 0 664n 0 665n 0 666n 0
+ 667n 0 668n 0 669n 0 670n 0 671n 0 672n 0 673n 0 674n 0 675n 0 676n 0 677n 0 678n 0
+ 679n 0 680n 0 681n 0 682n 0 683n 0 684n 0 685n 0 686n 0 687n 0 688n 0 689n 0 690n 0
+ 691n 0 692n 0 693n 0 694n 0 695n 0 696n 0 697n 0 698n 0 699n 0 700n 0 701n 0 702n 0
+ 703n 0 704n 0 705n 0 706n 0 707n 0 708n 0 709n 0 710n 0 711n 0 712n 0 713n 0 714n 0
+ 715n 0 716n 0 717n 0 718n 0 719n 0 720n 0 721n 0 722n 0 723n 0 724n 0 725n 0 726n 0
+ 727n 0 728n 0 729n 0 730n 0 731n 0 732n 0 733n 0 734n 0 735n 0 736n 0 737n 0 738n 0
+ 739n 0 740n 0 741n 0 742n 0 743n 0 744n 0 745n 0 746n 0 747n 0 748n 0 749n 0 750n 0
+ 751n 0 752n 0 753n 0 754n 0 755n 0 756n 0 757n 0 758n 0 759n 0 760n 0 761n 0 762n 0
+ 763n 0 764n 0 765n 0 766n 0 767n 0 768n 0 769n 0 770n 0 771n 0 772n 0 773n 0 774n 0
+ 775n 0 776n 0 777n 0 778n 0 779n 0 780n 0 781n 0 782n 0 783n 0 784n 0 785n 0 786n 0
+ 787n 0 788n 0 789n 0 790n 0 791n 0 792n 0 793n 0 794n 0 795n 0 796n 0 797n 0 798n 0
+ 799n 0 800n 0 801n 0 802n 0 803n 0 804n 0 805n 0 806n 0 807n 0 808n 0 809n 0 810n 0
+ 811n 0 812n 0 813n 0 814n 0 815n 0 816n 0 817n 0 818n 0 819n 0 820n 0 821n 0 822n 0
+ 823n 0 824n 0 825n 0 826n 0 827n 0 828n 0 829n 0 830n 0 831n 0 832n 0 833n 0 834n 0
+ 835n 0 836n 0 837n 0 838n 0 839n 0 840n 0 841n 0 842n 0 843n 0 844n 0 845n 0 846n 0
+ 847n 0 848n 0 849n 0 850n 0 851n 0 852n 0 853n 0 854n 0 855n 0 856n 0 857n 0 858n 0
+ 859n 0 860n 0 861n 0 862n 0 863n 0 864n 0 865n 0 866n 0 867n 0 868n 0 869n 0 870n 0
+ 871n 0 872n 0 873n 0 874n 0 875n 0 876n 0 877n 0 878n 0 879n 0 880n 0 881n 0 882n 0
+ 883n 0 884n 0 885n 0 886n 0 887n 0 888n 0 889n 0 890n 0 891n 0 892n 0 893n 0 894n 0
+ 895n 0 896n 0 897n 0 898n 0 899n 0 900n 0 901n 0 902n 0 903n 0 904n 0 905n 0 906n 0
+ 907n 0 908n 0 909n 0 910n 0 911n 0 912n 0 913n 0 914n 0 915n 0 916n 0 917n 0 918n 0
+ 919n 0 920n 0 921n 0 922n 0 923n 0 924n 0 925n 0 926n 0 927n 0 928n 0 929n 0 930n 0
+ 931n 0 932n 0 933n 0 934n 0 935n 0 936n 0 937n 0 938n 0 939n 0 940n 0 941n 0 942n 0
+ 943n 0 944n 0 945n 0 946n 0 947n 0 948n 0 949n 0 950n 0 951n 0 952n 0 953n 0 954n 0
+ 955n 0 956n 0 957n 0 958n 0 959n 0 960n 0 961n 0 962n 0 963n 0 964n 0 965n 0 966n 0
+ 967n 0 968n 0 969n 0 970n 0 971n 0 972n 0 973n 0 974n 0 975n 0 976n 0 977n 0 978n 0
+ 979n 0 980n 0 981n 0 982n 0 983n 0 984n 0 985n 0 986n 0 987n 0 988n 0 989n 0 990n 0
+ 991n 0 992n 0 993n 0 994n 0 995n 0 996n 0 997n 0 998n 0 999n 0 1000n 0 1001n 0 1002n 0
+ 1003n 0 1004n 0 1005n 0 1006n 0 1007n 0 1008n 0 1009n 0 1010n 0 1011n 0 1012n 0 1013n 0 1014n 0
+ 1015n 0 1016n 0 1017n 0 1018n 0 1019n 0 1020n 0 1021n 0 1022n 0 1023n 0 1024n 0 1025n 0 1026n 0
+ 1027n 0 1028n 0 1029n 0 1030n 0 1031n 0 1032n 0 1033n 0 1034n 0 1035n 0 1036n 0 1037n 0 1038n 0
+ 1039n 0 1040n 0 1041n 0 1042n 0 1043n 0 1044n 0 1045n 0 1046n 0 1047n 0 1048n 0 1049n 0 1050n 0
+ 1051n 0 1052n 0 1053n 0 1054n 0 1055n 0 1056n 0 1057n 0 1058n 0 1059n 0 1060n 0 1061n 0 1062n 0
+ 1063n 0 1064n 0 1065n 0 1066n 0 1067n 0 1068n 0 1069n 0 1070n 0 1071n 0 1072n 0 1073n 0 1074n 0
+ 1075n 0 1076n 0 1077n 0 1078n 0 1079n 0 1080n 0 1081n 0 1082n 0 1083n 0 1084n 0 1085n 0 1086n 0
+ 1087n 0 1088n 0 1089n 0 1090n 0 1091n 0 1092n 0 1093n 0 1094n 0 1095n 0 1096n 0 1097n 0 1098n 0
+ 1099n 0 1100n 0 1101n 0 1102n 0 1103n 0 1104n 0 1105n 0 1106n 0 1107n 0 1108n 0 1109n 0 1110n 0
+ 1111n 0 1112n 0 1113n 0 1114n 0 1115n 0 1116n 0 1117n 0 1118n 0 1119n 0 1120n 0 1121n 0 1122n 0
+ 1123n 0 1124n 0 1125n 0 1126n 0 1127n 0 1128n 0 1129n 0 1130n 0 1131n 0 1132n 0 1133n 0 1134n 0
+ 1135n 0 1136n 0 1137n 0 1138n 0 1139n 0 1140n 0 1141n 0 1142n 0 1143n 0 1144n 0 1145n 0 1146n 0
+ 1147n 0 1148n 0 1149n 0 1150n 0 1151n 0 1152n 0 1153n 0 1154n 0 1155n 0 1156n 0 1157n 0 1158n 0
+ 1159n 0 1160n 0 1161n 0 1162n 0 1163n 0 1164n 0 1165n 0 1166n 0 1167n 0 1168n 0 1169n 0 1170n 0
+ 1171n 0 1172n 0 1173n 0 1174n 0 1175n 0 1176n 0 1177n 0 1178n 0 1179n 0 1180n 0 1181n 0 1182n 0
+ 1183n 0 1184n 0 1185n 0 1186n 0 1187n 0 1188n 0 1189n 0 1190n 0 1191n 0 1192n 0 1193n 0 1194n 0
+ 1195n 0 1196n 0 1197n 0 1198n 0 1199n 0 1200n 0 1201n 0 1202n 0 1203n 0 1204n 0 1205n 0 1206n 0
+ 1207n 0 1208n 0 1209n 0 1210n 0 1211n 0 1212n 0 1213n 0 1214n 0 1215n 0 1216n 0 1217n 0 1218n 0
+ 1219n 0 1220n 0 1221n 0 1222n 0 1223n 0 1224n 0 1225n 0 1226n 0 1227n 0 1228n 0 1229n 0 1230n 0
+ 1231n 0 1232n 0 1233n 0 1234n 0 1235n 0 1236n 0 1237n 0 1238n 0 1239n 0 1240n 0 1241n 0 1242n 0
+ 1243n 0 1244n 0 1245n 0 1246n 0 1247n 0 1248n 0 1249n 0 1250n 0 1251n 0 1252n 0 1253n 0 1254n 0
+ 1255n 0 1256n 0 1257n 0 1258n 0 1259n 0 1260n 0 1261n 0 1262n 0 1263n 0 1264n 0 1265n 0 1266n 0
+ 1267n 0 1268n 0 1269n 0 1270n 0 1271n 0 1272n 0 1273n 0 1274n 0 1275n 0 1276n 0 1277n 0 1278n 0
+ 1279n 0 1280n 0 1281n 0 1282n 0 1283n 0 1284n 0 1285n 0 1286n 0 1287n 0 1288n 0 1289n 0 1290n 0
+ 1291n 0 1292n 0 1293n 0 1294n 0 1295n 0 1296n 0 1297n 0 1298n 0 1299n 0 1300n 0 1301n 0 1302n 0
+ 1303n 0 1304n 0 1305n 0 1306n 0 1307n 0 1308n 0 1309n 0 1310n 0 1311n 0 1312n 0 1313n 0 1314n 0
+ 1315n 0 1316n 0 1317n 0 1318n 0 1319n 0 1320n 0 1321n 0 1322n 0 1323n 0 1324n 0 1325n 0 1326n 0
+ 1327n 0 1328n 0 1329n 0 1330n 0 1331n 0 1332n 0 1333n 0 1334n 0 1335n 0 1336n 0 1337n 0 1338n 0
+ 1339n 0 1340n 0 1341n 0 1342n 0 1343n 0 1344n 0 1345n 0 1346n 0 1347n 0 1348n 0 1349n 0 1350n 0
+ 1351n 0 1352n 0 1353n 0 1354n 0 1355n 0 1356n 0 1357n 0 1358n 0 1359n 0 1360n 0 1361n 0 1362n 0
+ 1363n 0 1364n 0 1365n 0 1366n 0 1367n 0 1368n 0 1369n 0 1370n 0 1371n 0 1372n 0 1373n 0 1374n 0
+ 1375n 0 1376n 0 1377n 0 1378n 0 1379n 0 1380n 0 1381n 0 1382n 0 1383n 0 1384n 0 1385n 0 1386n 0
+ 1387n 0 1388n 0 1389n 0 1390n 0 1391n 0 1392n 0 1393n 0 1394n 0 1395n 0 1396n 0 1397n 0 1398n 0
+ 1399n 0 1400n 0 1401n 0 1402n 0 1403n 0 1404n 0 1405n 0 1406n 0 1407n 0 1408n 0 1409n 0 1410n 0
+ 1411n 0 1412n 0 1413n 0 1414n 0 1415n 0 1416n 0 1417n 0 1418n 0 1419n 0 1420n 0 1421n 0 1422n 0
+ 1423n 0 1424n 0 1425n 0 1426n 0 1427n 0 1428n 0 1429n 0 1430n 0 1431n 0 1432n 0 1433n 0 1434n 0
+ 1435n 0 1436n 0 1437n 0 1438n 0 1439n 0 1440n 0 1441n 0 1442n 0 1443n 0 1444n 0 1445n 0 1446n 0
+ 1447n 0 1448n 0 1449n 0 1450n 0 1451n 0 1452n 0 1453n 0 1454n 0 1455n 0 1456n 0 1457n 0 1458n 0
+ 1459n 0 1460n 0 1461n 0 1462n 0 1463n 0 1464n 0 1465n 0 1466n 0 1467n 0 1468n 0 1469n 0 1470n 0
+ 1471n 0 1472n 0 1473n 0 1474n 0 1475n 0 1476n 0 1477n 0 1478n 0 1479n 0 1480n 0 1481n 0 1482n 0
+ 1483n 0 1484n 0 1485n 0 1486n 0 1487n 0 1488n 0 1489n 0 1490n 0 1491n 0 1492n 0 1493n 0 1494n 0
+ 1495n 0 1496n 0 1497n 0 1498n 0 1499n 0 1500n 0 1502n 0 1504n 0 1506n 0 1508n 0 1510n 0 1512n 0
+ 1514n 0 1516n 0 1518n 0 1520n 0 1522n 0 1524n 0 1526n 0 1528n 0 1530n 0 1532n 0 1534n 0 1536n 0
+ 1538n 0 1540n 0 1542n 0 1544n 0 1546n 0 1548n 0 1550n 0 1552n 0 1554n 0 1556n 0 1558n 0 1560n 0
+ 1562n 0 1564n 0 1566n 0 1568n 0 1570n 0 1572n 0 1574n 0 1576n 0 1578n 0 1580n 0 1582n 0 1584n 0
+ 1586n 0 1588n 0 1590n 0 1592n 0 1594n 0 1596n 0 1598n 0 1600n 0 1602n 0 1604n 0 1606n 0 1608n 0
+ 1610n 0 1612n 0 1614n 0 1616n 0 1618n 0 1620n 0 1622n 0 1624n 0 1626n 0 1628n 0 1630n 0 1632n 0
+ 1634n 0 1636n 0 1638n 0 1640n 0 1642n 0 1644n 0 1646n 0 1648n 0 1650n 0 1652n 0 1654n 0 1656n 0
+ 1658n 0 1660n 0 1662n 0 1664n 0 1666n 0 1668n 0 1670n 0 1672n 0 1674n 0 1676n 0 1678n 0 1680n 0
+ 1682n 0 1684n 0 1686n 0 1688n 0 1690n 0 1692n 0 1694n 0 1696n 0 1698n 0 1700n 0 1702n 0 1704n 0
+ 1706n 0 1708n 0 1710n 0 1712n 0 1714n 0 1716n 0 1718n 0 1720n 0 1722n 0 1724n 0 1726n 0 1728n 0
+ 1730n 0 1732n 0 1734n 0 1736n 0 1738n 0 1740n 0 1742n 0 1744n 0 1746n 0 1748n 0 1750n 0 1752n 0
+ 1754n 0 1756n 0 1758n 0 1760n 0 1762n 0 1764n 0 1766n 0 1768n 0 1770n 0 1772n 0 1774n 0 1776n 0
+ 1778n 0 1780n 0 1782n 0 1784n 0 1786n 0 1788n 0 1790n 0 1792n 0 1794n 0 1796n 0 1798n 0 1800n 0
+ 1802n 0 1804n 0 1806n 0 1808n 0 1810n 0 1812n 0 1814n 0 1816n 0 1818n 0 1820n 0 1822n 0 1824n 0
+ 1826n 0 1828n 0 1830n 0 1832n 0 1834n 0 1836n 0 1838n 0 1840n 0 1842n 0 1844n 0 1846n 0 1848n 0
+ 1850n 0 1852n 0 1854n 0 1856n 0 1858n 0 1860n 0 1862n 0 1864n 0 1866n 0 1868n 0 1870n 0 1872n 0
+ 1874n 0 1876n 0 1878n 0 1880n 0 1882n 0 1884n 0 1886n 0 1888n 0 1890n 0 1892n 0 1894n 0 1896n 0
+ 1898n 0 1900n 0 1902n 0 1904n 0 1906n 0 1908n 0 1910n 0 1912n 0 1914n 0 1916n 0 1918n 0 1920n 0
+ 1922n 0 1924n 0 1926n 0 1928n 0 1930n 0 1932n 0 1934n 0 1936n 0 1938n 0 1940n 0 1942n 0 1944n 0
+ 1946n 0 1948n 0 1950n 0 1952n 0 1954n 0 1956n 0 1958n 0 1960n 0 1962n 0 1964n 0 1966n 0 1968n 0
+ 1970n 0 1972n 0 1974n 0 1976n 0 1978n 0 1980n 0 1982n 0 1984n 0 1986n 0 1988n 0 1990n 0 1992n 0
+ 1994n 0 1996n 0 1998n 0 2000n 0 2002n 0 2004n 0 2006n 0 2008n 0 2010n 0 2012n 0 2014n 0 2016n 0
+ 2018n 0 2020n 0 2022n 0 2024n 0 2026n 0 2028n 0 2030n 0 2032n 0 2034n 0 2036n 0 2038n 0 2040n 0
+ 2042n 0 2044n 0 2046n 0 2048n 0 2050n 0 2052n 0 2054n 0 2056n 0 2058n 0 2060n 0 2062n 0 2064n 0
+ 2066n 0 2068n 0 2070n 0 2072n 0 2074n 0 2076n 0 2078n 0 2080n 0 2082n 0 2084n 0 2086n 0 2088n 0
+ 2090n 0 2092n 0 2094n 0 2096n 0 2098n 0 2100n 0 2102n 0 2104n 0 2106n 0 2108n 0 2110n 0 2112n 0
+ 2114n 0 2116n 0 2118n 0 2120n 0 2122n 0 2124n 0 2126n 0 2128n 0 2130n 0 2132n 0 2134n 0 2136n 0
+ 2138n 0 2140n 0 2142n 0 2144n 0 2146n 0 2148n 0 2150n 0 2152n 0 2154n 0 2156n 0 2158n 0 2160n 0
+ 2162n 0 2164n 0 2166n 0 2168n 0 2170n 0 2172n 0 2174n 0 2176n 0 2178n 0 2180n 0 2182n 0 2184n 0
+ 2186n 0 2188n 0 2190n 0 2192n 0 2194n 0 2196n 0 2198n 0 2200n 0 2202n 0 2204n 0 2206n 0 2208n 0
+ 2210n 0 2212n 0 2214n 0 2216n 0 2218n 0 2220n 0 2222n 0 2224n 0 2226n 0 2228n 0 2230n 0 2232n 0
+ 2234n 0 2236n 0 2238n 0 2240n 0 2242n 0 2244n 0 2246n 0 2248n 0 2250n 0 2252n 0 2254n 0 2256n 0
+ 2258n 0 2260n 0 2262n 0 2264n 0 2266n 0 2268n 0 2270n 0 2272n 0 2274n 0 2276n 0 2278n 0 2280n 0
+ 2282n 0 2284n 0 2286n 0 2288n 0 2290n 0 2292n 0 2294n 0 2296n 0 2298n 0 2300n 0 2302n 0 2304n 0
+ 2306n 0 2308n 0 2310n 0 2312n 0 2314n 0 2316n 0 2318n 0 2320n 0 2322n 0 2324n 0 2326n 0 2328n 0
+ 2330n 0 2332n 0 2334n 0 2336n 0 2338n 0 2340n 0 2342n 0 2344n 0 2346n 0 2348n 0 2350n 0 2352n 0
+ 2354n 0 2356n 0 2358n 0 2360n 0 2362n 0 2364n 0 2366n 0 2368n 0 2370n 0 2372n 0 2374n 0 2376n 0
+ 2378n 0 2380n 0 2382n 0 2384n 0 2386n 0 2388n 0 2390n 0 2392n 0 2394n 0 2396n 0 2398n 0 2400n 0
+ 2402n 0 2404n 0 2406n 0 2408n 0 2410n 0 2412n 0 2414n 0 2416n 0 2418n 0 2420n 0 2422n 0 2424n 0
+ 2426n 0 2428n 0 2430n 0 2432n 0 2434n 0 2436n 0 2438n 0 2440n 0 2442n 0 2444n 0 2446n 0 2448n 0
+ 2450n 0 2452n 0 2454n 0 2456n 0 2458n 0 2460n 0 2462n 0 2464n 0 2466n 0 2468n 0 2470n 0 2472n 0
+ 2474n 0 2476n 0 2478n 0 2480n 0 2482n 0 2484n 0 2486n 0 2488n 0 2490n 0 2492n 0 2494n 0 2496n 0
+ 2498n 0 2500n 0 2502n 0 2504n 0 2506n 0 2508n 0 2510n 0 2512n 0 2514n 0 2516n 0 2518n 0 2520n 0
+ 2522n 0 2524n 0 2526n 0 2528n 0 2530n 0 2532n 0 2534n 0 2536n 0 2538n 0 2540n 0 2542n 0 2544n 0
+ 2546n 0 2548n 0 2550n 0 2552n 0 2554n 0 2556n 0 2558n 0 2560n 0 2562n 0 2564n 0 2566n 0 2568n 0
+ 2570n 0 2572n 0 2574n 0 2576n 0 2578n 0 2580n 0 2582n 0 2584n 0 2586n 0 2588n 0 2590n 0 2592n 0
+ 2594n 0 2596n 0 2598n 0 2600n 0 2602n 0 2604n 0 2606n 0 2608n 0 2610n 0 2612n 0 2614n 0 2616n 0
+ 2618n 0 2620n 0 2622n 0 2624n 0 2626n 0 2628n 0 2630n 0 2632n 0 2634n 0 2636n 0 2638n 0 2640n 0
+ 2642n 0 2644n 0 2646n 0 2648n 0 2650n 0 2652n 0 2654n 0 2656n 0 2658n 0 2660n 0 2662n 0 2664n 0
+ 2666n 0 2668n 0 2670n 0 2672n 0 2674n 0 2676n 0 2678n 0 2680n 0 2682n 0 2684n 0 2686n 0 2688n 0
+ 2690n 0 2692n 0 2694n 0 2696n 0 2698n 0 2700n 0 2702n 0 2704n 0 2706n 0 2708n 0 2710n 0 2712n 0
+ 2714n 0 2716n 0 2718n 0 2720n 0 2722n 0 2724n 0 2726n 0 2728n 0 2730n 0 2732n 0 2734n 0 2736n 0
+ 2738n 0 2740n 0 2742n 0 2744n 0 2746n 0 2748n 0 2750n 0 2752n 0 2754n 0 2756n 0 2758n 0 2760n 0
+ 2762n 0 2764n 0 2766n 0 2768n 0 2770n 0 2772n 0 2774n 0 2776n 0 2778n 0 2780n 0 2782n 0 2784n 0
+ 2786n 0 2788n 0 2790n 0 2792n 0 2794n 0 2796n 0 2798n 0 2800n 0 2802n 0 2804n 0 2806n 0 2808n 0
+ 2810n 0 2812n 0 2814n 0 2816n 0 2818n 0 2820n 0 2822n 0 2824n 0 2826n 0 2828n 0 2830n 0 2832n 0
+ 2834n 0 2836n 0 2838n 0 2840n 0 2842n 0 2844n 0 2846n 0 2848n 0 2850n 0 2852n 0 2854n 0 2856n 0
+ 2858n 0 2860n 0 2862n 0 2864n 0 2866n 0 2868n 0 2870n 0 2872n 0 2874n 0 2876n 0 2878n 0 2880n 0
+ 2882n 0 2884n 0 2886n 0 2888n 0 2890n 0 2892n 0 2894n 0 2896n 0 2898n 0 2900n 0 2902n 0 2904n 0
+ 2906n 0 2908n 0 2910n 0 2912n 0 2914n 0 2916n 0 2918n 0 2920n 0 2922n 0 2924n 0 2926n 0 2928n 0
+ 2930n 0 2932n 0 2934n 0 2936n 0 2938n 0 2940n 0 2942n 0 2944n 0 2946n 0 2948n 0 2950n 0 2952n 0
+ 2954n 0 2956n 0 2958n 0 2960n 0 2962n 0 2964n 0 2966n 0 2968n 0 2970n 0 2972n 0 2974n 0 2976n 0
+ 2978n 0 2980n 0 2982n 0 2984n 0 2986n 0 2988n 0 2990n 0 2992n 0 2994n 0 2996n 0 2998n 0 3000n 0
+ 3002n 0 3004n 0 3006n 0 3008n 0 3010n 0 3012n 0 3014n 0 3016n 0 3018n 0 3020n 0 3022n 0 3024n 0
+ 3026n 0 3028n 0 3030n 0 3032n 0 3034n 0 3036n 0 3038n 0 3040n 0 3042n 0 3044n 0 3046n 0 3048n 0
+ 3050n 0 3052n 0 3054n 0 3056n 0 3058n 0 3060n 0 3062n 0 3064n 0 3066n 0 3068n 0 3070n 0 3072n 0
+ 3074n 0 3076n 0 3078n 0 3080n 0 3082n 0 3084n 0 3086n 0 3088n 0 3090n 0 3092n 0 3094n 0 3096n 0
+ 3098n 0 3100n 0 3102n 0 3104n 0 3106n 0 3108n 0 3110n 0 3112n 0 3114n 0 3116n 0 3118n 0 3120n 0
+ 3122n 0 3124n 0 3126n 0 3128n 0 3130n 0 3132n 0 3134n 0 3136n 0 3138n 0 3140n 0 3142n 0 3144n 0
+ 3146n 0 3148n 0 3150n 0 3152n 0 3154n 0 3156n 0 3158n 0 3160n 0 3162n 0 3164n 0 3166n 0 3168n 0
+ 3170n 0 3172n 0 3174n 0 3176n 0 3178n 0 3180n 0 3182n 0 3184n 0 3186n 0 3188n 0 3190n 0 3192n 0
+ 3194n 0 3196n 0 3198n 0 3200n 0 3202n 0 3204n 0 3206n 0 3208n 0 3210n 0 3212n 0 3214n 0 3216n 0
+ 3218n 0 3220n 0 3222n 0 3224n 0 3226n 0 3228n 0 3230n 0 3232n 0 3234n 0 3236n 0 3238n 0 3240n 0
+ 3242n 0 3244n 0 3246n 0 3248n 0 3250n 0 3252n 0 3254n 0 3256n 0 3258n 0 3260n 0 3262n 0 3264n 0
+ 3266n 0 3268n 0 3270n 0 3272n 0 3274n 0 3276n 0 3278n 0 3280n 0 3282n 0 3284n 0 3286n 0 3288n 0
+ 3290n 0 3292n 0 3294n 0 3296n 0 3298n 0 3300n 0 3302n 0 3304n 0 3306n 0 3308n 0 3310n 0 3312n 0
+ 3314n 0 3316n 0 3318n 0 3320n 0 3322n 0 3324n 0 3326n 0 3328n 0 3330n 0 3332n 0 3334n 0 3336n 0
+ 3338n 0 3340n 0 3342n 0 3344n 0 3346n 0 3348n 0 3350n 0 3352n 0 3354n 0 3356n 0 3358n 0 3360n 0
+ 3362n 0 3364n 0 3366n 0 3368n 0 3370n 0 3372n 0 3374n 0 3376n 0 3378n 0 3380n 0 3382n 0 3384n 0
+ 3386n 0 3388n 0 3390n 0 3392n 0 3394n 0 3396n 0 3398n 0 3400n 0 3402n 0 3404n 0 3406n 0 3408n 0
+ 3410n 0 3412n 0 3414n 0 3416n 0 3418n 0 3420n 0 3422n 0 3424n 0 3426n 0 3428n 0 3430n 0 3432n 0
+ 3434n 0 3436n 0 3438n 0 3440n 0 3442n 0 3444n 0 3446n 0 3448n 0 3450n 0 3452n 0 3454n 0 3456n 0
+ 3458n 0 3460n 0 3462n 0 3464n 0 3466n 0 3468n 0 3470n 0 3472n 0 3474n 0 3476n 0 3478n 0 3480n 0
+ 3482n 0 3484n 0 3486n 0 3488n 0 3490n 0 3492n 0 3494n 0 3496n 0 3498n 0 3500n 0 3502n 0 3504n 0
+ 3506n 0 3508n 0 3510n 0 3512n 0 3514n 0 3516n 0 3518n 0 3520n 0 3522n 0 3524n 0 3526n 0 3528n 0
+ 3530n 0 3532n 0 3534n 0 3536n 0 3538n 0 3540n 0 3542n 0 3544n 0 3546n 0 3548n 0 3550n 0 3552n 0
+ 3554n 0 3556n 0 3558n 0 3560n 0 3562n 0 3564n 0 3566n 0 3568n 0 3570n 0 3572n 0 3574n 0 3576n 0
+ 3578n 0 3580n 0 3582n 0 3584n 0 3586n 0 3588n 0 3590n 0 3592n 0 3594n 0 3596n 0 3598n 0 3600n 0
+ 3602n 0 3604n 0 3606n 0 3608n 0 3610n 0 3612n 0 3614n 0 3616n 0 3618n 0 3620n 0 3622n 0 3624n 0
+ 3626n 0 3628n 0 3630n 0 3632n 0 3634n 0 3636n 0 3638n 0 3640n 0 3642n 0 3644n 0 3646n 0 3648n 0
+ 3650n 0 3652n 0 3654n 0 3656n 0 3658n 0 3660n 0 3662n 0 3664n 0 3666n 0 3668n 0 3670n 0 3672n 0
+ 3674n 0 3676n 0 3678n 0 3680n 0 3682n 0 3684n 0 3686n 0 3688n 0 3690n 0 3692n 0 3694n 0 3696n 0
+ 3698n 0 3700n 0 3702n 0 3704n 0 3706n 0 3708n 0 3710n 0 3712n 0 3714n 0 3716n 0 3718n 0 3720n 0
+ 3722n 0 3724n 0 3726n 0 3728n 0 3730n 0 3732n 0 3734n 0 3736n 0 3738n 0 3740n 0 3742n 0 3744n 0
+ 3746n 0 3748n 0 3750n 0 3752n 0 3754n 0 3756n 0 3758n 0 3760n 0 3762n 0 3764n 0 3766n 0 3768n 0
+ 3770n 0 3772n 0 3774n 0 3776n 0 3778n 0 3780n 0 3782n 0 3784n 0 3786n 0 3788n 0 3790n 0 3792n 0
+ 3794n 0 3796n 0 3798n 0 3800n 0 3802n 0 3804n 0 3806n 0 3808n 0 3810n 0 3812n 0 3814n 0 3816n 0
+ 3818n 0 3820n 0 3822n 0 3824n 0 3826n 0 3828n 0 3830n 0 3832n 0 3834n 0 3836n 0 3838n 0 3840n 0
+ 3842n 0 3844n 0 3846n 0 3848n 0 3850n 0 3852n 0 3854n 0 3856n 0 3858n 0 3860n 0 3862n 0 3864n 0
+ 3866n 0 3868n 0 3870n 0 3872n 0 3874n 0 3876n 0 3878n 0 3880n 0 3882n 0 3884n 0 3886n 0 3888n 0
+ 3890n 0 3892n 0 3894n 0 3896n 0 3898n 0 3900n 0 3902n 0 3904n 0 3906n 0 3908n 0 3910n 0 3912n 0
+ 3914n 0 3916n 0 3918n 0 3920n 0 3922n 0 3924n 0 3926n 0 3928n 0 3930n 0 3932n 0 3934n 0 3936n 0
+ 3938n 0 3940n 0 3942n 0 3944n 0 3946n 0 3948n 0 3950n 0 3952n 0 3954n 0 3956n 0 3958n 0 3960n 0
+ 3962n 0 3964n 0 3966n 0 3968n 0 3970n 0 3972n 0 3974n 0 3976n 0 3978n 0 3980n 0 3982n 0 3984n 0
+ 3986n 0 3988n 0 3990n 0 3992n 0 3994n 0 3996n 0 3998n 0 4000n 0
+ )
rgridstart gridstart 0 1meg
