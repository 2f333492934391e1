v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
size_command="cellsizer xschem sky130"
}
V {}
S {}
E {}
B 4 -80 -20 80 1340 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
T {VBN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCAS dir=in}
T {VCAS} -75 14 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=R1 dir=inout}
T {R1} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=Q1 dir=inout}
T {Q1} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=PD dir=inout}
T {PD} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=V1_0 dir=inout}
T {V1_0} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=V1_1 dir=inout}
T {V1_1} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=V1_2 dir=inout}
T {V1_2} 75 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=V1_3 dir=inout}
T {V1_3} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=V1_4 dir=inout}
T {V1_4} 75 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=V1_5 dir=inout}
T {V1_5} 75 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=V1_6 dir=inout}
T {V1_6} 75 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=V1_7 dir=inout}
T {V1_7} 75 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=V1_8 dir=inout}
T {V1_8} 75 214 0 1 0.2 0.2 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=V1_9 dir=inout}
T {V1_9} 75 234 0 1 0.2 0.2 {}
L 4 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=V1_10 dir=inout}
T {V1_10} 75 254 0 1 0.2 0.2 {}
L 4 100 280 80 280 {}
B 5 97.5 277.5 102.5 282.5 {name=V1_11 dir=inout}
T {V1_11} 75 274 0 1 0.2 0.2 {}
L 4 100 300 80 300 {}
B 5 97.5 297.5 102.5 302.5 {name=V1_12 dir=inout}
T {V1_12} 75 294 0 1 0.2 0.2 {}
L 4 100 320 80 320 {}
B 5 97.5 317.5 102.5 322.5 {name=V1_13 dir=inout}
T {V1_13} 75 314 0 1 0.2 0.2 {}
L 4 100 340 80 340 {}
B 5 97.5 337.5 102.5 342.5 {name=V1_14 dir=inout}
T {V1_14} 75 334 0 1 0.2 0.2 {}
L 4 100 360 80 360 {}
B 5 97.5 357.5 102.5 362.5 {name=V1_15 dir=inout}
T {V1_15} 75 354 0 1 0.2 0.2 {}
L 4 100 380 80 380 {}
B 5 97.5 377.5 102.5 382.5 {name=V1_16 dir=inout}
T {V1_16} 75 374 0 1 0.2 0.2 {}
L 4 100 400 80 400 {}
B 5 97.5 397.5 102.5 402.5 {name=V1_17 dir=inout}
T {V1_17} 75 394 0 1 0.2 0.2 {}
L 4 100 420 80 420 {}
B 5 97.5 417.5 102.5 422.5 {name=V1_18 dir=inout}
T {V1_18} 75 414 0 1 0.2 0.2 {}
L 4 100 440 80 440 {}
B 5 97.5 437.5 102.5 442.5 {name=V1_19 dir=inout}
T {V1_19} 75 434 0 1 0.2 0.2 {}
L 4 100 460 80 460 {}
B 5 97.5 457.5 102.5 462.5 {name=V1_20 dir=inout}
T {V1_20} 75 454 0 1 0.2 0.2 {}
L 4 100 480 80 480 {}
B 5 97.5 477.5 102.5 482.5 {name=V1_21 dir=inout}
T {V1_21} 75 474 0 1 0.2 0.2 {}
L 4 100 500 80 500 {}
B 5 97.5 497.5 102.5 502.5 {name=V1_22 dir=inout}
T {V1_22} 75 494 0 1 0.2 0.2 {}
L 4 100 520 80 520 {}
B 5 97.5 517.5 102.5 522.5 {name=V1_23 dir=inout}
T {V1_23} 75 514 0 1 0.2 0.2 {}
L 4 100 540 80 540 {}
B 5 97.5 537.5 102.5 542.5 {name=V1_24 dir=inout}
T {V1_24} 75 534 0 1 0.2 0.2 {}
L 4 100 560 80 560 {}
B 5 97.5 557.5 102.5 562.5 {name=V1_25 dir=inout}
T {V1_25} 75 554 0 1 0.2 0.2 {}
L 4 100 580 80 580 {}
B 5 97.5 577.5 102.5 582.5 {name=V1_26 dir=inout}
T {V1_26} 75 574 0 1 0.2 0.2 {}
L 4 100 600 80 600 {}
B 5 97.5 597.5 102.5 602.5 {name=V1_27 dir=inout}
T {V1_27} 75 594 0 1 0.2 0.2 {}
L 4 100 620 80 620 {}
B 5 97.5 617.5 102.5 622.5 {name=V1_28 dir=inout}
T {V1_28} 75 614 0 1 0.2 0.2 {}
L 4 100 640 80 640 {}
B 5 97.5 637.5 102.5 642.5 {name=V1_29 dir=inout}
T {V1_29} 75 634 0 1 0.2 0.2 {}
L 4 100 660 80 660 {}
B 5 97.5 657.5 102.5 662.5 {name=V1_30 dir=inout}
T {V1_30} 75 654 0 1 0.2 0.2 {}
L 4 100 680 80 680 {}
B 5 97.5 677.5 102.5 682.5 {name=V1_31 dir=inout}
T {V1_31} 75 674 0 1 0.2 0.2 {}
L 4 100 700 80 700 {}
B 5 97.5 697.5 102.5 702.5 {name=V1_32 dir=inout}
T {V1_32} 75 694 0 1 0.2 0.2 {}
L 4 100 720 80 720 {}
B 5 97.5 717.5 102.5 722.5 {name=V1_33 dir=inout}
T {V1_33} 75 714 0 1 0.2 0.2 {}
L 4 100 740 80 740 {}
B 5 97.5 737.5 102.5 742.5 {name=V1_34 dir=inout}
T {V1_34} 75 734 0 1 0.2 0.2 {}
L 4 100 760 80 760 {}
B 5 97.5 757.5 102.5 762.5 {name=V1_35 dir=inout}
T {V1_35} 75 754 0 1 0.2 0.2 {}
L 4 100 780 80 780 {}
B 5 97.5 777.5 102.5 782.5 {name=V1_36 dir=inout}
T {V1_36} 75 774 0 1 0.2 0.2 {}
L 4 100 800 80 800 {}
B 5 97.5 797.5 102.5 802.5 {name=V1_37 dir=inout}
T {V1_37} 75 794 0 1 0.2 0.2 {}
L 4 100 820 80 820 {}
B 5 97.5 817.5 102.5 822.5 {name=V1_38 dir=inout}
T {V1_38} 75 814 0 1 0.2 0.2 {}
L 4 100 840 80 840 {}
B 5 97.5 837.5 102.5 842.5 {name=V1_39 dir=inout}
T {V1_39} 75 834 0 1 0.2 0.2 {}
L 4 100 860 80 860 {}
B 5 97.5 857.5 102.5 862.5 {name=V1_40 dir=inout}
T {V1_40} 75 854 0 1 0.2 0.2 {}
L 4 100 880 80 880 {}
B 5 97.5 877.5 102.5 882.5 {name=V1_41 dir=inout}
T {V1_41} 75 874 0 1 0.2 0.2 {}
L 4 100 900 80 900 {}
B 5 97.5 897.5 102.5 902.5 {name=V1_42 dir=inout}
T {V1_42} 75 894 0 1 0.2 0.2 {}
L 4 100 920 80 920 {}
B 5 97.5 917.5 102.5 922.5 {name=V1_43 dir=inout}
T {V1_43} 75 914 0 1 0.2 0.2 {}
L 4 100 940 80 940 {}
B 5 97.5 937.5 102.5 942.5 {name=V1_44 dir=inout}
T {V1_44} 75 934 0 1 0.2 0.2 {}
L 4 100 960 80 960 {}
B 5 97.5 957.5 102.5 962.5 {name=V1_45 dir=inout}
T {V1_45} 75 954 0 1 0.2 0.2 {}
L 4 100 980 80 980 {}
B 5 97.5 977.5 102.5 982.5 {name=V1_46 dir=inout}
T {V1_46} 75 974 0 1 0.2 0.2 {}
L 4 100 1000 80 1000 {}
B 5 97.5 997.5 102.5 1002.5 {name=V1_47 dir=inout}
T {V1_47} 75 994 0 1 0.2 0.2 {}
L 4 100 1020 80 1020 {}
B 5 97.5 1017.5 102.5 1022.5 {name=V1_48 dir=inout}
T {V1_48} 75 1014 0 1 0.2 0.2 {}
L 4 100 1040 80 1040 {}
B 5 97.5 1037.5 102.5 1042.5 {name=V1_49 dir=inout}
T {V1_49} 75 1034 0 1 0.2 0.2 {}
L 4 100 1060 80 1060 {}
B 5 97.5 1057.5 102.5 1062.5 {name=V1_50 dir=inout}
T {V1_50} 75 1054 0 1 0.2 0.2 {}
L 4 100 1080 80 1080 {}
B 5 97.5 1077.5 102.5 1082.5 {name=V1_51 dir=inout}
T {V1_51} 75 1074 0 1 0.2 0.2 {}
L 4 100 1100 80 1100 {}
B 5 97.5 1097.5 102.5 1102.5 {name=V1_52 dir=inout}
T {V1_52} 75 1094 0 1 0.2 0.2 {}
L 4 100 1120 80 1120 {}
B 5 97.5 1117.5 102.5 1122.5 {name=V1_53 dir=inout}
T {V1_53} 75 1114 0 1 0.2 0.2 {}
L 4 100 1140 80 1140 {}
B 5 97.5 1137.5 102.5 1142.5 {name=V1_54 dir=inout}
T {V1_54} 75 1134 0 1 0.2 0.2 {}
L 4 100 1160 80 1160 {}
B 5 97.5 1157.5 102.5 1162.5 {name=V1_55 dir=inout}
T {V1_55} 75 1154 0 1 0.2 0.2 {}
L 4 100 1180 80 1180 {}
B 5 97.5 1177.5 102.5 1182.5 {name=V1_56 dir=inout}
T {V1_56} 75 1174 0 1 0.2 0.2 {}
L 4 100 1200 80 1200 {}
B 5 97.5 1197.5 102.5 1202.5 {name=V1_57 dir=inout}
T {V1_57} 75 1194 0 1 0.2 0.2 {}
L 4 100 1220 80 1220 {}
B 5 97.5 1217.5 102.5 1222.5 {name=V1_58 dir=inout}
T {V1_58} 75 1214 0 1 0.2 0.2 {}
L 4 100 1240 80 1240 {}
B 5 97.5 1237.5 102.5 1242.5 {name=V1_59 dir=inout}
T {V1_59} 75 1234 0 1 0.2 0.2 {}
L 4 100 1260 80 1260 {}
B 5 97.5 1257.5 102.5 1262.5 {name=V1_60 dir=inout}
T {V1_60} 75 1254 0 1 0.2 0.2 {}
L 4 100 1280 80 1280 {}
B 5 97.5 1277.5 102.5 1282.5 {name=V1_61 dir=inout}
T {V1_61} 75 1274 0 1 0.2 0.2 {}
L 4 100 1300 80 1300 {}
B 5 97.5 1297.5 102.5 1302.5 {name=V1_62 dir=inout}
T {V1_62} 75 1294 0 1 0.2 0.2 {}
L 4 100 1320 80 1320 {}
B 5 97.5 1317.5 102.5 1322.5 {name=VSS dir=inout}
T {VSS} 75 1314 0 1 0.2 0.2 {}
T {@symname} -40 1350 0 0 0.25 0.25 {}
T {@name} -40 1380 0 0 0.2 0.2 {}
T {Generated by cellsizer/segment.tcl: cellsizer xschem sky130} -80 -60 0 0 0.15 0.15 {cellsizer=segment}
