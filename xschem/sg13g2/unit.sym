v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
size_command="cellsizer xschem sg13g2"
size_M1A="nmos W=6.05 L=2.49 nf=1 m=2"
size_M1B="nmos W=6.05 L=2.49 nf=1 m=2"
size_M2="nmos W=5.02 L=0.5 nf=1 m=6"
size_M4="nmos W=4.96 L=0.13 nf=1 m=5"
size_M5="nmos W=4.96 L=0.13 nf=1 m=5"
size_M3A="nmos W=4.96 L=0.13 nf=1 m=5"
size_MA="pmos W=0.63 L=2 nf=1 m=1"
size_MN="nmos W=5 L=4 nf=1 m=1"
}
V {}
S {}
E {}
B 4 -80 -140 80 140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VBN dir=inout}
T {VBN} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSA dir=inout}
T {VSA} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBA dir=inout}
T {VBA} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GP dir=in}
T {GP} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GN dir=in}
T {GN} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=G3 dir=in}
T {G3} -75 94 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=inout}
T {OUTP} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=inout}
T {OUTN} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=CBUS dir=inout}
T {CBUS} 75 34 0 1 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {VSS} 5 126 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
T {M1A   nmos 6.05/2.49 nf 1 m 2} -80 170 0 0 0.15 0.15 {cellsizer=written}
T {M1B   nmos 6.05/2.49 nf 1 m 2} -80 185 0 0 0.15 0.15 {cellsizer=written}
T {M2    nmos 5.02/0.5 nf 1 m 6} -80 200 0 0 0.15 0.15 {cellsizer=written}
T {M4    nmos 4.96/0.13 nf 1 m 5} -80 215 0 0 0.15 0.15 {cellsizer=written}
T {M5    nmos 4.96/0.13 nf 1 m 5} -80 230 0 0 0.15 0.15 {cellsizer=written}
T {M3A   nmos 4.96/0.13 nf 1 m 5} -80 245 0 0 0.15 0.15 {cellsizer=written}
T {MA    pmos 0.63/2 nf 1 m 1} -80 260 0 0 0.15 0.15 {cellsizer=written}
T {MN    nmos 5/4 nf 1 m 1} -80 275 0 0 0.15 0.15 {cellsizer=written}
