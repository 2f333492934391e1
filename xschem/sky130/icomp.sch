v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {icomp  current comparator} 0 -260 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB
L=2
W=2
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
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MT
L=16
W=2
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
C {lab_pin.sym} 500 170 0 1 {name=l5 sig_type=std_logic lab=VG}
C {lab_pin.sym} 460 200 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MC
L=2
W=2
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
C {lab_pin.sym} 260 170 0 1 {name=l9 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 220 200 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 260 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD
L=4
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MF
L=0.15
W=53.76
nf=9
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
C {lab_pin.sym} 740 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l18 sig_type=std_logic lab=CBUS}
C {lab_pin.sym} 740 230 0 1 {name=l19 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=CF
W=14
L=14
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 960 170 0 1 {name=l93 sig_type=std_logic lab=VG}
C {lab_pin.sym} 960 230 0 1 {name=l94 sig_type=std_logic lab=CBUS}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M7[7:0]
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 30 0 1 {name=l21 sig_type=std_logic lab=D7}
C {lab_pin.sym} 220 0 0 0 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 260 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M8[7:0]
L=2
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 30 0 1 {name=l25 sig_type=std_logic lab=D8}
C {lab_pin.sym} 700 0 0 0 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M5
L=1
W=55.7
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 30 0 1 {name=l29 sig_type=std_logic lab=CBUS}
C {lab_pin.sym} 460 0 0 0 {name=l30 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 500 -30 0 1 {name=l31 sig_type=std_logic lab=D7}
C {lab_pin.sym} 500 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M6
L=1
W=55.7
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 1 {name=l33 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 940 0 0 0 {name=l34 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 980 -30 0 1 {name=l35 sig_type=std_logic lab=D8}
C {lab_pin.sym} 980 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M1
L=1
W=0.42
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
C {lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M3
L=4
W=0.42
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
C {lab_pin.sym} 1460 170 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 200 0 0 {name=l46 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1460 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 30 0 1 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 0 0 0 {name=l50 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1460 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MRN
L=0.15
W=0.42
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
C {lab_pin.sym} 1700 170 0 1 {name=l53 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1660 200 0 0 {name=l54 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 1700 230 0 1 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 1700 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MRP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 1 {name=l57 sig_type=std_logic lab=CREF}
C {lab_pin.sym} 1660 0 0 0 {name=l58 sig_type=std_logic lab=CRSTB}
C {lab_pin.sym} 1700 -30 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 1700 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MIN
L=0.15
W=0.42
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
C {lab_pin.sym} 1940 170 0 1 {name=l61 sig_type=std_logic lab=CRSTB}
C {lab_pin.sym} 1900 200 0 0 {name=l62 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 1940 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MIP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 30 0 1 {name=l65 sig_type=std_logic lab=CRSTB}
C {lab_pin.sym} 1900 0 0 0 {name=l66 sig_type=std_logic lab=CRST}
C {lab_pin.sym} 1940 -30 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MO1N
L=4
W=0.42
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
C {lab_pin.sym} 2180 170 0 1 {name=l69 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2140 200 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 2180 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MO1P
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 30 0 1 {name=l73 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2140 0 0 0 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MO2N
L=0.15
W=0.42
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
C {lab_pin.sym} 2420 170 0 1 {name=l77 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2380 200 0 0 {name=l78 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2420 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MO2P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 30 0 1 {name=l81 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2380 0 0 0 {name=l82 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 2420 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 0 {name=MO3N
L=0.15
W=0.84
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
C {lab_pin.sym} 2660 170 0 1 {name=l85 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 2620 200 0 0 {name=l86 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2660 230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=MO3P
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2660 30 0 1 {name=l89 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 2620 0 0 0 {name=l90 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 2660 -30 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=CBUS}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=CREF}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=CRST}
C {opin.sym} -200 -120 0 0 {name=p7 lab=COUT}
T {sizes written by cellsizer xschem sky130} 0 -210 0 0 0.3 0.3 {cellsizer=written}
