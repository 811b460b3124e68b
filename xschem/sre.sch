v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDIODE
L=1
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ISRE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ISRE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {ISRE diode, 10 uA; L=1 keeps the copies accurate} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MTAILP
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=TPS}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ISRE}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {pair tail, 20 uA: the rectifier nodes need the current for speed} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MENP
L=0.15
W=1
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
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=TPS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {tail switch: the pairs run in p2 only} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MTAILN
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=TNS}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ISRE}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VDD}
T {as MTAILP} 2160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MENN
L=0.15
W=1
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
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=TN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=TNS}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
T {as MENP} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MFEED
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 330 0 0 {name=l21 lab=VR}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=ISRE}
C {lab_pin.sym} 720 270 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 720 300 0 0 {name=l24 lab=VDD}
T {5 uA into the NMOS reference} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MNREF
L=0.25
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l25 lab=VR}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=VR}
C {lab_pin.sym} 1420 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l28 lab=VSS}
T {NMOS reference for the pull-side dead zone} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MAP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 330 0 0 {name=l29 lab=DWP}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 2120 270 0 0 {name=l31 lab=TP}
C {lab_pin.sym} 2120 300 0 0 {name=l32 lab=TP}
T {wide side, twice the narrow: about 100 mV threshold at tt with the dead zone} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MBP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=XP}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=TP}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=TP}
T {narrow side drives the rectifier node directly} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MDWP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 570 0 0 {name=l37 lab=DWP}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=DWP}
C {lab_pin.sym} 720 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l40 lab=VSS}
T {low-voltage diode, keeps the pair saturated at a 0.3 V input} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MMWP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=DWP}
C {lab_pin.sym} 1420 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l44 lab=VSS}
T {subtracts the wide current, and pulls X down below balance} 1460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MDXP
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 2080 600 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 2120 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l48 lab=VSS}
T {carries the rectified difference only} 2160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MHXP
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
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=XP}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
T {holds the rectifier off in p1} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=MK1P
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 870 0 0 {name=l53 lab=PPP}
C {lab_pin.sym} 680 900 0 0 {name=l54 lab=XP}
C {lab_pin.sym} 720 930 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 900 0 0 {name=l56 lab=VSS}
T {four times the rectified current} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=MR1P
L=1
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 930 0 0 {name=l57 lab=PPP}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=ISRE}
C {lab_pin.sym} 1420 870 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1420 900 0 0 {name=l60 lab=VDD}
T {15 uA against MK1: PP is driven up, not left to its diode, when the input falls} 1460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MDPP
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 2120 930 0 0 {name=l61 lab=PPP}
C {lab_pin.sym} 2080 900 0 0 {name=l62 lab=PPP}
C {lab_pin.sym} 2120 870 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 900 0 0 {name=l64 lab=VDD}
T {minimum L keeps the node small} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPUSHP
L=0.15
W=32
nf=16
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
C {lab_pin.sym} 20 1230 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=PPP}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=VDDX}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=VDD}
T {four times MDP, 0.3 mA at tt; well on VDD so VDDX carries channel current only} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MK3P
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 720 1230 0 0 {name=l69 lab=NNP}
C {lab_pin.sym} 680 1200 0 0 {name=l70 lab=PPP}
C {lab_pin.sym} 720 1170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 720 1200 0 0 {name=l72 lab=VDD}
T {copy of the push diode current} 760 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MR2P
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1170 0 0 {name=l73 lab=NNP}
C {lab_pin.sym} 1380 1200 0 0 {name=l74 lab=VR}
C {lab_pin.sym} 1420 1230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l76 lab=VSS}
T {10 uA against MK3, drives NN down on release} 1460 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1200 0 0 {name=MDNP
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 1170 0 0 {name=l77 lab=NNP}
C {lab_pin.sym} 2080 1200 0 0 {name=l78 lab=NNP}
C {lab_pin.sym} 2120 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MPULLP
L=0.25
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=NNP}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=VSSX}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=VSS}
T {four times MDN, 0.3 mA at tt} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1500 0 0 {name=MAN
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 1530 0 0 {name=l85 lab=DWN}
C {lab_pin.sym} 680 1500 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 720 1470 0 0 {name=l87 lab=TN}
C {lab_pin.sym} 720 1500 0 0 {name=l88 lab=TN}
T {wide side, twice the narrow: about 100 mV threshold at tt with the dead zone} 760 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MBN
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1530 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 1380 1500 0 0 {name=l90 lab=INP}
C {lab_pin.sym} 1420 1470 0 0 {name=l91 lab=TN}
C {lab_pin.sym} 1420 1500 0 0 {name=l92 lab=TN}
T {narrow side drives the rectifier node directly} 1460 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1500 0 0 {name=MDWN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 1470 0 0 {name=l93 lab=DWN}
C {lab_pin.sym} 2080 1500 0 0 {name=l94 lab=DWN}
C {lab_pin.sym} 2120 1530 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1500 0 0 {name=l96 lab=VSS}
T {low-voltage diode, keeps the pair saturated at a 0.3 V input} 2160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MMWN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=XN}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=DWN}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=VSS}
T {subtracts the wide current, and pulls X down below balance} 60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1800 0 0 {name=MDXN
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 1770 0 0 {name=l101 lab=XN}
C {lab_pin.sym} 680 1800 0 0 {name=l102 lab=XN}
C {lab_pin.sym} 720 1830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1800 0 0 {name=l104 lab=VSS}
T {carries the rectified difference only} 760 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MHXN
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
C {lab_pin.sym} 1420 1770 0 0 {name=l105 lab=XN}
C {lab_pin.sym} 1380 1800 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 1420 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l108 lab=VSS}
T {holds the rectifier off in p1} 1460 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1800 0 0 {name=MK1N
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 1770 0 0 {name=l109 lab=PPN}
C {lab_pin.sym} 2080 1800 0 0 {name=l110 lab=XN}
C {lab_pin.sym} 2120 1830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 1800 0 0 {name=l112 lab=VSS}
T {four times the rectified current} 2160 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MR1N
L=1
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2130 0 0 {name=l113 lab=PPN}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=ISRE}
C {lab_pin.sym} 20 2070 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l116 lab=VDD}
T {15 uA against MK1: PP is driven up, not left to its diode, when the input falls} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2100 0 0 {name=MDPN
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 720 2130 0 0 {name=l117 lab=PPN}
C {lab_pin.sym} 680 2100 0 0 {name=l118 lab=PPN}
C {lab_pin.sym} 720 2070 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 720 2100 0 0 {name=l120 lab=VDD}
T {minimum L keeps the node small} 760 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=MPUSHN
L=0.15
W=32
nf=16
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
C {lab_pin.sym} 1420 2130 0 0 {name=l121 lab=OUTN}
C {lab_pin.sym} 1380 2100 0 0 {name=l122 lab=PPN}
C {lab_pin.sym} 1420 2070 0 0 {name=l123 lab=VDDX}
C {lab_pin.sym} 1420 2100 0 0 {name=l124 lab=VDD}
T {four times MDP, 0.3 mA at tt; well on VDD so VDDX carries channel current only} 1460 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MK3N
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 2120 2130 0 0 {name=l125 lab=NNN}
C {lab_pin.sym} 2080 2100 0 0 {name=l126 lab=PPN}
C {lab_pin.sym} 2120 2070 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2120 2100 0 0 {name=l128 lab=VDD}
T {copy of the push diode current} 2160 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MR2N
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l129 lab=NNN}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=VR}
C {lab_pin.sym} 20 2430 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l132 lab=VSS}
T {10 uA against MK3, drives NN down on release} 60 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=MDNN
L=0.25
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 2370 0 0 {name=l133 lab=NNN}
C {lab_pin.sym} 680 2400 0 0 {name=l134 lab=NNN}
C {lab_pin.sym} 720 2430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 720 2400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MPULLN
L=0.25
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 2370 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 1380 2400 0 0 {name=l138 lab=NNN}
C {lab_pin.sym} 1420 2430 0 0 {name=l139 lab=VSSX}
C {lab_pin.sym} 1420 2400 0 0 {name=l140 lab=VSS}
T {four times MDN, 0.3 mA at tt} 1460 2330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDDX}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSSX}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 0 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 40 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -400 80 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -400 120 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p10 lab=ENB}
C {iopin.sym} -400 200 0 0 {name=p11 lab=ISRE}
T {Generated by xschem/gen/sre_gen.tcl from its device table; edit that script, not this file.} -400 -330 0 0 0.25 0.25 {}
