v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDIODE
L=0.35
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
T {ISRE diode, 10 uA in 4 fingers of W=2} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MTAILP
L=0.35
W=1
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
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ISRE}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VDD}
T {pair tail, 5 uA} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MTAILN
L=0.35
W=1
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
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=TN}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ISRE}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MFEED
L=0.35
W=2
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
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=VBX}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ISRE}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VDD}
T {5 uA into the NMOS reference} 2160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNDIODE
L=1
W=3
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
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VBX}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VBX}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {NMOS reference, also the cascode gate: F sits a Vt difference above VSS} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MAP
L=0.7
W=12.0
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
C {lab_pin.sym} 720 330 0 0 {name=l21 lab=FAP}
C {lab_pin.sym} 680 300 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 720 270 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 720 300 0 0 {name=l24 lab=TP}
T {wide side: the pair balances at the threshold} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MBP
L=0.7
W=1.5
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
C {lab_pin.sym} 1420 330 0 0 {name=l25 lab=FP1}
C {lab_pin.sym} 1380 300 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1420 270 0 0 {name=l27 lab=TP}
C {lab_pin.sym} 1420 300 0 0 {name=l28 lab=TP}
T {narrow side, 1/8 of the wide side: about 100 mV threshold at tt} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSINKP
L=1
W=3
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
C {lab_pin.sym} 2120 270 0 0 {name=l29 lab=FP1}
C {lab_pin.sym} 2080 300 0 0 {name=l30 lab=VBX}
C {lab_pin.sym} 2120 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l32 lab=VSS}
T {folding sink} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MCASP
L=0.15
W=2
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
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=OP}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=VBX}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=FP1}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VSS}
T {folding cascode} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MSKAP
L=1
W=3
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
C {lab_pin.sym} 720 570 0 0 {name=l37 lab=FAP}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=VBX}
C {lab_pin.sym} 720 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l40 lab=VSS}
T {folding sink, same as MSINKP so the sinks cancel} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MCAAP
L=0.15
W=2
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
C {lab_pin.sym} 1420 570 0 0 {name=l41 lab=OAP}
C {lab_pin.sym} 1380 600 0 0 {name=l42 lab=VBX}
C {lab_pin.sym} 1420 630 0 0 {name=l43 lab=FAP}
C {lab_pin.sym} 1420 600 0 0 {name=l44 lab=VSS}
T {folding cascode of the wide side} 1460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MLDAP
L=1
W=2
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
C {lab_pin.sym} 2120 630 0 0 {name=l45 lab=OAP}
C {lab_pin.sym} 2080 600 0 0 {name=l46 lab=OAP}
C {lab_pin.sym} 2120 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2120 600 0 0 {name=l48 lab=VDD}
T {mirror compares the two folded branches} 2160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MLOADP
L=1
W=2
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
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=OP}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=OAP}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VDD}
T {L=1 limits the mirror error from DIBL} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MAN
L=0.7
W=12.0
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
C {lab_pin.sym} 720 930 0 0 {name=l53 lab=FAN}
C {lab_pin.sym} 680 900 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 720 870 0 0 {name=l55 lab=TN}
C {lab_pin.sym} 720 900 0 0 {name=l56 lab=TN}
T {mirror of the positive pair} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=MBN
L=0.7
W=1.5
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
C {lab_pin.sym} 1420 930 0 0 {name=l57 lab=FN1}
C {lab_pin.sym} 1380 900 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 1420 870 0 0 {name=l59 lab=TN}
C {lab_pin.sym} 1420 900 0 0 {name=l60 lab=TN}
T {mirror of the positive pair} 1460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MSINKN
L=1
W=3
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
C {lab_pin.sym} 2120 870 0 0 {name=l61 lab=FN1}
C {lab_pin.sym} 2080 900 0 0 {name=l62 lab=VBX}
C {lab_pin.sym} 2120 930 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l64 lab=VSS}
T {as MSINKP} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MCASN
L=0.15
W=2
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
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=ON}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=VBX}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=FN1}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=VSS}
T {as MCASP} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MSKAN
L=1
W=3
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
C {lab_pin.sym} 720 1170 0 0 {name=l69 lab=FAN}
C {lab_pin.sym} 680 1200 0 0 {name=l70 lab=VBX}
C {lab_pin.sym} 720 1230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 720 1200 0 0 {name=l72 lab=VSS}
T {as MSKAP} 760 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MCAAN
L=0.15
W=2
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
C {lab_pin.sym} 1420 1170 0 0 {name=l73 lab=OAN}
C {lab_pin.sym} 1380 1200 0 0 {name=l74 lab=VBX}
C {lab_pin.sym} 1420 1230 0 0 {name=l75 lab=FAN}
C {lab_pin.sym} 1420 1200 0 0 {name=l76 lab=VSS}
T {as MCAAP} 1460 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MLDAN
L=1
W=2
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
C {lab_pin.sym} 2120 1230 0 0 {name=l77 lab=OAN}
C {lab_pin.sym} 2080 1200 0 0 {name=l78 lab=OAN}
C {lab_pin.sym} 2120 1170 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 2120 1200 0 0 {name=l80 lab=VDD}
T {as MLDAP} 2160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MLOADN
L=1
W=2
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
C {lab_pin.sym} 20 1530 0 0 {name=l81 lab=ON}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=OAN}
C {lab_pin.sym} 20 1470 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=VDD}
T {as MLOADP} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MIAP1
L=0.15
W=2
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
C {lab_pin.sym} 720 1530 0 0 {name=l85 lab=OPB}
C {lab_pin.sym} 680 1500 0 0 {name=l86 lab=OP}
C {lab_pin.sym} 720 1470 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 720 1500 0 0 {name=l88 lab=VDD}
T {strong PMOS: trip point high, so the falling OP releases early} 760 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MIAP2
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
C {lab_pin.sym} 1420 1470 0 0 {name=l89 lab=OPB}
C {lab_pin.sym} 1380 1500 0 0 {name=l90 lab=OP}
C {lab_pin.sym} 1420 1530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=l92 lab=VSS}
T {minimum NMOS} 1460 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MORP1
L=0.15
W=2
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
C {lab_pin.sym} 2120 1530 0 0 {name=l93 lab=ORP}
C {lab_pin.sym} 2080 1500 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 2120 1470 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2120 1500 0 0 {name=l96 lab=VDD}
T {NOR of OPB and ENB: enabled in p2 only} 2160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MORP2
L=0.15
W=2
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
C {lab_pin.sym} 20 1830 0 0 {name=l97 lab=GP}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=OPB}
C {lab_pin.sym} 20 1770 0 0 {name=l99 lab=ORP}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=MORP3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1770 0 0 {name=l101 lab=GP}
C {lab_pin.sym} 680 1800 0 0 {name=l102 lab=OPB}
C {lab_pin.sym} 720 1830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1800 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MORP4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1770 0 0 {name=l105 lab=GP}
C {lab_pin.sym} 1380 1800 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 1420 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MIBP1
L=0.15
W=2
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
C {lab_pin.sym} 2120 1830 0 0 {name=l109 lab=GPB}
C {lab_pin.sym} 2080 1800 0 0 {name=l110 lab=GP}
C {lab_pin.sym} 2120 1770 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2120 1800 0 0 {name=l112 lab=VDD}
T {drives the push switch gate} 2160 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MIBP2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2070 0 0 {name=l113 lab=GPB}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=GP}
C {lab_pin.sym} 20 2130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 2100 0 0 {name=MIAN1
L=0.15
W=2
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
C {lab_pin.sym} 720 2130 0 0 {name=l117 lab=ONB}
C {lab_pin.sym} 680 2100 0 0 {name=l118 lab=ON}
C {lab_pin.sym} 720 2070 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 720 2100 0 0 {name=l120 lab=VDD}
T {as MIAP1} 760 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MIAN2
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
C {lab_pin.sym} 1420 2070 0 0 {name=l121 lab=ONB}
C {lab_pin.sym} 1380 2100 0 0 {name=l122 lab=ON}
C {lab_pin.sym} 1420 2130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1420 2100 0 0 {name=l124 lab=VSS}
T {as MIAP2} 1460 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MORN1
L=0.15
W=2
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
C {lab_pin.sym} 2120 2130 0 0 {name=l125 lab=ORN}
C {lab_pin.sym} 2080 2100 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 2120 2070 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2120 2100 0 0 {name=l128 lab=VDD}
T {as MORP1} 2160 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MORN2
L=0.15
W=2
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
C {lab_pin.sym} 20 2430 0 0 {name=l129 lab=GN}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=ONB}
C {lab_pin.sym} 20 2370 0 0 {name=l131 lab=ORN}
C {lab_pin.sym} 20 2400 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=MORN3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 2370 0 0 {name=l133 lab=GN}
C {lab_pin.sym} 680 2400 0 0 {name=l134 lab=ONB}
C {lab_pin.sym} 720 2430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 720 2400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MORN4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 2370 0 0 {name=l137 lab=GN}
C {lab_pin.sym} 1380 2400 0 0 {name=l138 lab=ENB}
C {lab_pin.sym} 1420 2430 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1420 2400 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MIBN1
L=0.15
W=2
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
C {lab_pin.sym} 2120 2430 0 0 {name=l141 lab=GNB}
C {lab_pin.sym} 2080 2400 0 0 {name=l142 lab=GN}
C {lab_pin.sym} 2120 2370 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 2120 2400 0 0 {name=l144 lab=VDD}
T {as MIBP1} 2160 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MIBN2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2670 0 0 {name=l145 lab=GNB}
C {lab_pin.sym} -20 2700 0 0 {name=l146 lab=GN}
C {lab_pin.sym} 20 2730 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2700 0 0 {name=MPUSHP
L=0.35
W=240
nf=120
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
C {lab_pin.sym} 720 2730 0 0 {name=l149 lab=XPP}
C {lab_pin.sym} 680 2700 0 0 {name=l150 lab=ISRE}
C {lab_pin.sym} 720 2670 0 0 {name=l151 lab=VDDX}
C {lab_pin.sym} 720 2700 0 0 {name=l152 lab=VDDX}
T {30 times ISRE, 0.3 mA} 760 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2700 0 0 {name=MSWPP
L=0.15
W=10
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
C {lab_pin.sym} 1420 2730 0 0 {name=l153 lab=OUTP}
C {lab_pin.sym} 1380 2700 0 0 {name=l154 lab=GPB}
C {lab_pin.sym} 1420 2670 0 0 {name=l155 lab=XPP}
C {lab_pin.sym} 1420 2700 0 0 {name=l156 lab=VDDX}
T {series switch: no current when open, W=10 drops about 50 mV} 1460 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2700 0 0 {name=MPULLN
L=0.5
W=120
nf=60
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
C {lab_pin.sym} 2120 2670 0 0 {name=l157 lab=XNN}
C {lab_pin.sym} 2080 2700 0 0 {name=l158 lab=VBX}
C {lab_pin.sym} 2120 2730 0 0 {name=l159 lab=VSSX}
C {lab_pin.sym} 2120 2700 0 0 {name=l160 lab=VSS}
T {60 times the 5 uA reference} 2160 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MSWNN
L=0.15
W=5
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
C {lab_pin.sym} 20 2970 0 0 {name=l161 lab=OUTN}
C {lab_pin.sym} -20 3000 0 0 {name=l162 lab=GP}
C {lab_pin.sym} 20 3030 0 0 {name=l163 lab=XNN}
C {lab_pin.sym} 20 3000 0 0 {name=l164 lab=VSS}
T {series switch, W=5 keeps the drop near 60 mV at 0.3 mA} 60 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3000 0 0 {name=MPUSHN
L=0.35
W=240
nf=120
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
C {lab_pin.sym} 720 3030 0 0 {name=l165 lab=XPN}
C {lab_pin.sym} 680 3000 0 0 {name=l166 lab=ISRE}
C {lab_pin.sym} 720 2970 0 0 {name=l167 lab=VDDX}
C {lab_pin.sym} 720 3000 0 0 {name=l168 lab=VDDX}
T {as MPUSHP} 760 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3000 0 0 {name=MSWPN
L=0.15
W=10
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
C {lab_pin.sym} 1420 3030 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 1380 3000 0 0 {name=l170 lab=GNB}
C {lab_pin.sym} 1420 2970 0 0 {name=l171 lab=XPN}
C {lab_pin.sym} 1420 3000 0 0 {name=l172 lab=VDDX}
T {as MSWPP} 1460 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=MPULLP
L=0.5
W=120
nf=60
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
C {lab_pin.sym} 2120 2970 0 0 {name=l173 lab=XNP}
C {lab_pin.sym} 2080 3000 0 0 {name=l174 lab=VBX}
C {lab_pin.sym} 2120 3030 0 0 {name=l175 lab=VSSX}
C {lab_pin.sym} 2120 3000 0 0 {name=l176 lab=VSS}
T {as MPULLN} 2160 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MSWNP
L=0.15
W=5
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
C {lab_pin.sym} 20 3270 0 0 {name=l177 lab=OUTP}
C {lab_pin.sym} -20 3300 0 0 {name=l178 lab=GN}
C {lab_pin.sym} 20 3330 0 0 {name=l179 lab=XNP}
C {lab_pin.sym} 20 3300 0 0 {name=l180 lab=VSS}
T {as MSWNN} 60 3230 0 0 0.2 0.2 {}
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
