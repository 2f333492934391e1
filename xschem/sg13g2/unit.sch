v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit  unit current cell} 0 -460 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1A
l=2.49u
w=6.05u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M1B
l=2.49u
w=6.05u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l5 sig_type=std_logic lab=V1}
C {lab_pin.sym} 220 200 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=M2
l=0.5u
w=5.02u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -30 0 1 {name=l9 sig_type=std_logic lab=V2}
C {lab_pin.sym} 100 0 0 0 {name=l10 sig_type=std_logic lab=G2}
C {lab_pin.sym} 140 30 0 1 {name=l11 sig_type=std_logic lab=V1}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M4
l=0.13u
w=4.96u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sig_type=std_logic lab=V2}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M5
l=0.13u
w=4.96u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -230 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -200 0 0 {name=l18 sig_type=std_logic lab=GN}
C {lab_pin.sym} 260 -170 0 1 {name=l19 sig_type=std_logic lab=V2}
C {lab_pin.sym} 260 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=M3A
l=0.13u
w=4.96u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 1 {name=l21 sig_type=std_logic lab=CBUS}
C {lab_pin.sym} 460 -200 0 0 {name=l22 sig_type=std_logic lab=G3}
C {lab_pin.sym} 500 -170 0 1 {name=l23 sig_type=std_logic lab=V2}
C {lab_pin.sym} 500 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 0 0 0 {name=MA
l=2u
w=0.63u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 30 0 1 {name=l25 sig_type=std_logic lab=G2}
C {lab_pin.sym} -260 0 0 0 {name=l26 sig_type=std_logic lab=V1}
C {lab_pin.sym} -220 -30 0 1 {name=l27 sig_type=std_logic lab=VSA}
C {lab_pin.sym} -220 0 0 1 {name=l28 sig_type=std_logic lab=VSA}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 120 0 0 {name=MN
l=4u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 90 0 1 {name=l29 sig_type=std_logic lab=G2}
C {lab_pin.sym} -260 120 0 0 {name=l30 sig_type=std_logic lab=VBA}
C {lab_pin.sym} -220 150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -200 -480 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -200 -440 0 0 {name=p4 lab=CBUS}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=GP}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=GN}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=G3}
C {iopin.sym} -200 -280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=VSA}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=VBA}
T {sizes written by cellsizer xschem sg13g2} 0 -410 0 0 0.3 0.3 {cellsizer=written}
