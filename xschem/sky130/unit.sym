v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
size_command="cellsizer xschem sky130"
size_M1A="nfet W=4.27 L=2.05 nf=1 m=3"
size_M1B="nfet W=4.27 L=2.05 nf=1 m=3"
size_M2="nfet W=3.33 L=0.3 nf=1 m=1"
size_M4="nfet W=4.68 L=0.15 nf=1 m=2"
size_M5="nfet W=4.68 L=0.15 nf=1 m=2"
size_M3A="nfet W=4.68 L=0.15 nf=1 m=2"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VBN dir=inout}
T {VBN} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCAS dir=inout}
T {VCAS} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=GP dir=in}
T {GP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GN dir=in}
T {GN} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=G3 dir=in}
T {G3} -75 74 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=inout}
T {OUTP} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=inout}
T {OUTN} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=CBUS dir=inout}
T {CBUS} 75 34 0 1 0.2 0.2 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 106 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {M1A   nfet 4.27/2.05 nf 1 m 3} -80 150 0 0 0.15 0.15 {cellsizer=written}
T {M1B   nfet 4.27/2.05 nf 1 m 3} -80 165 0 0 0.15 0.15 {cellsizer=written}
T {M2    nfet 3.33/0.3 nf 1 m 1} -80 180 0 0 0.15 0.15 {cellsizer=written}
T {M4    nfet 4.68/0.15 nf 1 m 2} -80 195 0 0 0.15 0.15 {cellsizer=written}
T {M5    nfet 4.68/0.15 nf 1 m 2} -80 210 0 0 0.15 0.15 {cellsizer=written}
T {M3A   nfet 4.68/0.15 nf 1 m 2} -80 225 0 0 0.15 0.15 {cellsizer=written}
