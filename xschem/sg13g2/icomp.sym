v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
size_command="cellsizer xschem sg13g2"
size_MB="nmos W=2 L=2 nf=1 m=1"
size_MC="nmos W=2 L=2 nf=1 m=1"
size_MD="pmos W=5 L=1.5 nf=1 m=1"
size_M7="pmos W=4.14 L=1 nf=2 m=8"
size_M8="pmos W=4.14 L=1 nf=2 m=8"
size_M5="pmos W=349.8 L=1 nf=60 m=1"
size_M6="pmos W=349.8 L=1 nf=60 m=1"
size_M1="nmos W=0.15 L=1 nf=1 m=1"
size_M2="pmos W=0.15 L=1 nf=1 m=1"
size_M3="nmos W=0.3 L=1 nf=1 m=1"
size_M4="pmos W=8 L=0.5 nf=2 m=1"
size_MRN="nmos W=0.15 L=0.13 nf=1 m=1"
size_MRP="pmos W=0.15 L=0.13 nf=1 m=1"
size_MIN="nmos W=0.15 L=0.13 nf=1 m=1"
size_MIP="pmos W=0.3 L=0.13 nf=1 m=1"
size_MO1N="nmos W=0.3 L=1 nf=1 m=1"
size_MO1P="pmos W=8 L=0.5 nf=2 m=1"
size_MO2N="nmos W=0.15 L=0.13 nf=1 m=1"
size_MO2P="pmos W=0.3 L=0.13 nf=1 m=1"
size_MO3N="nmos W=0.3 L=0.13 nf=1 m=1"
size_MO3P="pmos W=0.6 L=0.13 nf=1 m=1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=inout}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CBUS dir=inout}
T {CBUS} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CREF dir=inout}
T {CREF} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CRST dir=in}
T {CRST} -75 54 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=COUT dir=out}
T {COUT} 75 -6 0 1 0.2 0.2 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} 5 -98 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} 5 86 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
T {MB    nmos 2/2 nf 1 m 1} -80 130 0 0 0.15 0.15 {cellsizer=written}
T {MC    nmos 2/2 nf 1 m 1} -80 145 0 0 0.15 0.15 {cellsizer=written}
T {MD    pmos 5/1.5 nf 1 m 1} -80 160 0 0 0.15 0.15 {cellsizer=written}
T {M7    pmos 4.14/1 nf 2 m 8} -80 175 0 0 0.15 0.15 {cellsizer=written}
T {M8    pmos 4.14/1 nf 2 m 8} -80 190 0 0 0.15 0.15 {cellsizer=written}
T {M5    pmos 349.8/1 nf 60 m 1} -80 205 0 0 0.15 0.15 {cellsizer=written}
T {M6    pmos 349.8/1 nf 60 m 1} -80 220 0 0 0.15 0.15 {cellsizer=written}
T {M1    nmos 0.15/1 nf 1 m 1} -80 235 0 0 0.15 0.15 {cellsizer=written}
T {M2    pmos 0.15/1 nf 1 m 1} -80 250 0 0 0.15 0.15 {cellsizer=written}
T {M3    nmos 0.3/1 nf 1 m 1} -80 265 0 0 0.15 0.15 {cellsizer=written}
T {M4    pmos 8/0.5 nf 2 m 1} -80 280 0 0 0.15 0.15 {cellsizer=written}
T {MRN   nmos 0.15/0.13 nf 1 m 1} -80 295 0 0 0.15 0.15 {cellsizer=written}
T {MRP   pmos 0.15/0.13 nf 1 m 1} -80 310 0 0 0.15 0.15 {cellsizer=written}
T {MIN   nmos 0.15/0.13 nf 1 m 1} -80 325 0 0 0.15 0.15 {cellsizer=written}
T {MIP   pmos 0.3/0.13 nf 1 m 1} -80 340 0 0 0.15 0.15 {cellsizer=written}
T {MO1N  nmos 0.3/1 nf 1 m 1} -80 355 0 0 0.15 0.15 {cellsizer=written}
T {MO1P  pmos 8/0.5 nf 2 m 1} -80 370 0 0 0.15 0.15 {cellsizer=written}
T {MO2N  nmos 0.15/0.13 nf 1 m 1} -80 385 0 0 0.15 0.15 {cellsizer=written}
T {MO2P  pmos 0.3/0.13 nf 1 m 1} -80 400 0 0 0.15 0.15 {cellsizer=written}
T {MO3N  nmos 0.3/0.13 nf 1 m 1} -80 415 0 0 0.15 0.15 {cellsizer=written}
T {MO3P  pmos 0.6/0.13 nf 1 m 1} -80 430 0 0 0.15 0.15 {cellsizer=written}
