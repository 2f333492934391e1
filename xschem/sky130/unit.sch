v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit  unit current cell} 0 -460 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1A[2:0]
L=2.05
W=4.27
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=V1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M1B[2:0]
L=2.05
W=4.27
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l5 sig_type=std_logic lab=V1}
C {lab_pin.sym} 220 200 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=M2
L=0.3
W=3.33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 140 -30 0 1 {name=l9 sig_type=std_logic lab=V2}
C {lab_pin.sym} 100 0 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 140 30 0 1 {name=l11 sig_type=std_logic lab=V1}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M4[1:0]
L=0.15
W=4.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sig_type=std_logic lab=V2}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=M5[1:0]
L=0.15
W=4.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -230 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -200 0 0 {name=l18 sig_type=std_logic lab=GN}
C {lab_pin.sym} 260 -170 0 1 {name=l19 sig_type=std_logic lab=V2}
C {lab_pin.sym} 260 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M3A[1:0]
L=0.15
W=4.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 1 {name=l21 sig_type=std_logic lab=CBUS}
C {lab_pin.sym} 460 -200 0 0 {name=l22 sig_type=std_logic lab=G3}
C {lab_pin.sym} 500 -170 0 1 {name=l23 sig_type=std_logic lab=V2}
C {lab_pin.sym} 500 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -200 -480 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -200 -440 0 0 {name=p4 lab=CBUS}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=GP}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=GN}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=G3}
C {iopin.sym} -200 -280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=VCAS}
T {sizes written by cellsizer xschem sky130} 0 -410 0 0 0.3 0.3 {cellsizer=written}
