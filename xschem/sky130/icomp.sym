v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
size_command="cellsizer xschem sky130"
size_MB="nfet W=2 L=2 nf=1 m=1"
size_MT="nfet W=2 L=16 nf=1 m=1"
size_MC="nfet W=2 L=2 nf=1 m=1"
size_MD="pfet W=5 L=4 nf=1 m=1"
size_MF="nfet W=53.76 L=0.15 nf=9 m=1"
size_CF="mim W=14 L=14 nf=1 m=1"
size_M7="pfet W=8 L=2 nf=2 m=8"
size_M8="pfet W=8 L=2 nf=2 m=8"
size_M5="pfet W=55.7 L=1 nf=10 m=1"
size_M6="pfet W=55.7 L=1 nf=10 m=1"
size_M1="nfet W=0.42 L=1 nf=1 m=1"
size_M2="pfet W=0.42 L=1 nf=1 m=1"
size_M3="nfet W=0.42 L=4 nf=1 m=1"
size_M4="pfet W=8 L=0.5 nf=2 m=1"
size_MRN="nfet W=0.42 L=0.15 nf=1 m=1"
size_MRP="pfet W=0.42 L=0.15 nf=1 m=1"
size_MIN="nfet W=0.42 L=0.15 nf=1 m=1"
size_MIP="pfet W=0.84 L=0.15 nf=1 m=1"
size_MO1N="nfet W=0.42 L=4 nf=1 m=1"
size_MO1P="pfet W=8 L=0.5 nf=2 m=1"
size_MO2N="nfet W=0.42 L=0.15 nf=1 m=1"
size_MO2P="pfet W=0.84 L=0.15 nf=1 m=1"
size_MO3N="nfet W=0.84 L=0.15 nf=1 m=1"
size_MO3P="pfet W=1.68 L=0.15 nf=1 m=1"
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
T {MB    nfet 2/2 nf 1 m 1} -80 130 0 0 0.15 0.15 {cellsizer=written}
T {MT    nfet 2/16 nf 1 m 1} -80 145 0 0 0.15 0.15 {cellsizer=written}
T {MC    nfet 2/2 nf 1 m 1} -80 160 0 0 0.15 0.15 {cellsizer=written}
T {MD    pfet 5/4 nf 1 m 1} -80 175 0 0 0.15 0.15 {cellsizer=written}
T {MF    nfet 53.76/0.15 nf 9 m 1} -80 190 0 0 0.15 0.15 {cellsizer=written}
T {CF    mim 14/14 nf 1 m 1} -80 205 0 0 0.15 0.15 {cellsizer=written}
T {M7    pfet 8/2 nf 2 m 8} -80 220 0 0 0.15 0.15 {cellsizer=written}
T {M8    pfet 8/2 nf 2 m 8} -80 235 0 0 0.15 0.15 {cellsizer=written}
T {M5    pfet 55.7/1 nf 10 m 1} -80 250 0 0 0.15 0.15 {cellsizer=written}
T {M6    pfet 55.7/1 nf 10 m 1} -80 265 0 0 0.15 0.15 {cellsizer=written}
T {M1    nfet 0.42/1 nf 1 m 1} -80 280 0 0 0.15 0.15 {cellsizer=written}
T {M2    pfet 0.42/1 nf 1 m 1} -80 295 0 0 0.15 0.15 {cellsizer=written}
T {M3    nfet 0.42/4 nf 1 m 1} -80 310 0 0 0.15 0.15 {cellsizer=written}
T {M4    pfet 8/0.5 nf 2 m 1} -80 325 0 0 0.15 0.15 {cellsizer=written}
T {MRN   nfet 0.42/0.15 nf 1 m 1} -80 340 0 0 0.15 0.15 {cellsizer=written}
T {MRP   pfet 0.42/0.15 nf 1 m 1} -80 355 0 0 0.15 0.15 {cellsizer=written}
T {MIN   nfet 0.42/0.15 nf 1 m 1} -80 370 0 0 0.15 0.15 {cellsizer=written}
T {MIP   pfet 0.84/0.15 nf 1 m 1} -80 385 0 0 0.15 0.15 {cellsizer=written}
T {MO1N  nfet 0.42/4 nf 1 m 1} -80 400 0 0 0.15 0.15 {cellsizer=written}
T {MO1P  pfet 8/0.5 nf 2 m 1} -80 415 0 0 0.15 0.15 {cellsizer=written}
T {MO2N  nfet 0.42/0.15 nf 1 m 1} -80 430 0 0 0.15 0.15 {cellsizer=written}
T {MO2P  pfet 0.84/0.15 nf 1 m 1} -80 445 0 0 0.15 0.15 {cellsizer=written}
T {MO3N  nfet 0.84/0.15 nf 1 m 1} -80 460 0 0 0.15 0.15 {cellsizer=written}
T {MO3P  pfet 1.68/0.15 nf 1 m 1} -80 475 0 0 0.15 0.15 {cellsizer=written}
