v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded cascode, cascoded lvt pair with bleeds, boosted NMOS cascodes} -2300 -1120 0 0 0.6 0.6 {}
T {Currents at tt. The pair takes 193 uA a side, the bleed 130 uA of it at the pair drain,
and the folding sink 113 uA (pair after the bleed, load and level shift).} -2300 -1060 0 0 0.3 0.3 {}
C {iopin.sym} -2600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2600 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -2600 -680 0 0 {name=p4 lab=INN}
C {opin.sym} -2600 -640 0 0 {name=p5 lab=OUTP}
C {opin.sym} -2600 -600 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -2600 -560 0 0 {name=p7 lab=CMC}
C {ipin.sym} -2600 -520 0 0 {name=p8 lab=VBP}
C {ipin.sym} -2600 -480 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -2600 -440 0 0 {name=p10 lab=VBN}
C {ipin.sym} -2600 -400 0 0 {name=p11 lab=VBB}
N -2200 -900 2400 -900 {lab=VDD}
C {lab_pin.sym} -2200 -900 0 0 {name=l1 lab=VDD}
N -2200 900 2400 900 {lab=VSS}
C {lab_pin.sym} -2200 900 0 0 {name=l2 lab=VSS}

T {Tail} -100 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 -800 0 0 {name=M3[31:0]
body=VDD
L=2
W=48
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
T {32 units at four fifths of a bias unit, 256 uA} -300 -860 0 0 0.2 0.2 {}
N -80 -900 -80 -830 {lab=VDD}
C {lab_pin.sym} -120 -800 0 0 {name=l3 lab=VBP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -800 0 0 {name=M3C[5:0]
body=VDD
L=0.5
W=30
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
T {CMFB part, 130 uA, a third of the tail: doubled
from 60 uA, so that the common mode at full scale
on 1.62 V leaves less differential tail.
Short, so CMC stays light; tail noise is common mode} 250 -860 0 0 0.2 0.2 {}
N 220 -900 220 -830 {lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l4 lab=CMC}
N -80 -770 -80 -740 {lab=TC}
N 220 -770 220 -740 {lab=TC}
N -80 -740 220 -740 {lab=TC}
N 60 -740 60 -710 {lab=TC}
C {lab_pin.sym} 140 -740 0 0 {name=l5 lab=TC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 40 -680 0 0 {name=M4
body=VDD
L=1
W=760
nf=38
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
T {cascode at the load cascode's density,
so every tail unit sits at the replica's Vds} 100 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -680 0 0 {name=l6 lab=VBPC}
N 60 -650 60 -600 {lab=TAIL}
N -260 -600 380 -600 {lab=TAIL}
C {lab_pin.sym} 120 -600 0 0 {name=l7 lab=TAIL}

T {Input pair and cascodes} -320 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -280 -540 0 0 {name=M1
body=VDD
L=0.35
W=480
nf=24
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
T {193 uA, gm/Id 13 to 18. L is the lvt
minimum, W trades gm against the
summing node's capacitance.
Body on VDD lifts TAIL.} -720 -590 0 0 0.2 0.2 {}
N -260 -600 -260 -570 {lab=TAIL}
C {lab_pin.sym} -300 -540 0 0 {name=l8 lab=INP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -540 0 1 {name=M2
body=VDD
L=0.35
W=480
nf=24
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
T {as M1} 440 -590 0 0 0.2 0.2 {}
N 380 -600 380 -570 {lab=TAIL}
C {lab_pin.sym} 420 -540 0 1 {name=l9 lab=INN}
N -260 -510 -260 -430 {lab=DN}
N -260 -450 -100 -450 {lab=DN}
N -100 -450 -100 -430 {lab=DN}
C {lab_pin.sym} -200 -450 0 0 {name=l10 lab=DN}
N 380 -510 380 -430 {lab=DP}
N 220 -450 380 -450 {lab=DP}
N 220 -450 220 -430 {lab=DP}
C {lab_pin.sym} 300 -450 0 0 {name=l11 lab=DP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -280 -400 0 0 {name=M1C
body=VDD
L=0.35
W=60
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
T {pair cascode, gate at VSS. Narrow, so
the pair drain stays near 0.35 V or more
at ff, 125 C, where the bleed needs it} -740 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -400 0 1 {name=M2C
body=VDD
L=0.35
W=60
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
T {as M1C} 440 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -400 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -400 0 0 {name=MKN[12:0]
body=VSS
L=4
W=6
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
T {bleed, 13 units, 130 uA.
Strong inversion at 0.35 to 0.7 V
is quieter per uA than the
folding sink at 0.15 V} -80 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -400 0 0 {name=l14 lab=VBB}
C {lab_pin.sym} -100 -370 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 240 -400 0 1 {name=MKP[12:0]
body=VSS
L=4
W=6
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
C {lab_pin.sym} 260 -400 0 1 {name=l16 lab=VBB}
C {lab_pin.sym} 220 -370 0 0 {name=l17 lab=VSS}
N -260 -370 -260 -200 {lab=FN}
N -900 -200 -260 -200 {lab=FN}
C {lab_pin.sym} -500 -200 0 0 {name=l18 lab=FN}
N 380 -370 380 -200 {lab=FP}
N 380 -200 1000 -200 {lab=FP}
C {lab_pin.sym} 600 -200 0 0 {name=l19 lab=FP}

T {Output branch, OUTN} -1040 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -920 -800 0 0 {name=M6[3:0]
body=VDD
L=2
W=60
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
T {load, 4 units, 40 uA.
Lean, so the sinks stay small} -880 -860 0 0 0.2 0.2 {}
N -900 -900 -900 -830 {lab=VDD}
C {lab_pin.sym} -940 -800 0 0 {name=l20 lab=VBP}
N -900 -770 -900 -710 {lab=LN}
C {lab_pin.sym} -900 -740 0 0 {name=l21 lab=LN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -920 -680 0 0 {name=M8
body=VDD
L=1
W=80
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
T {PMOS cascode at the
replica's density} -880 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 -680 0 0 {name=l22 lab=VBPC}
N -900 -650 -900 -330 {lab=OUTN}
C {lab_pin.sym} -900 -560 0 0 {name=l23 lab=OUTN}
C {sky130_fd_pr/nfet3_01v8.sym} -920 -300 0 0 {name=M10
body=VSS
L=0.3
W=60
nf=12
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
T {NMOS cascode, 40 uA, short for the
folding pole; gate boosted. W = 60 leaves
it less deep in triode at full scale} -880 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 -300 0 0 {name=l24 lab=GN}
N -900 -270 -900 70 {lab=FN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -920 100 0 0 {name=M12[10:0]
body=VSS
L=4
W=20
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
T {folding sink, 11 units, 113 uA.
L = 4 for flicker and gds. W = 20
keeps each unit in saturation at the
0.12 to 0.19 V that the booster holds} -880 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 100 0 0 {name=l25 lab=VBN}
N -900 130 -900 900 {lab=VSS}

T {Output branch, OUTP} 900 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 -800 0 1 {name=M5[3:0]
body=VDD
L=2
W=60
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
T {as M6} 1060 -860 0 0 0.2 0.2 {}
N 1000 -900 1000 -830 {lab=VDD}
C {lab_pin.sym} 1040 -800 0 1 {name=l26 lab=VBP}
N 1000 -770 1000 -710 {lab=LP}
C {lab_pin.sym} 1000 -740 0 1 {name=l27 lab=LP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 -680 0 1 {name=M7
body=VDD
L=1
W=80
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
T {as M8} 1060 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -680 0 1 {name=l28 lab=VBPC}
N 1000 -650 1000 -330 {lab=OUTP}
C {lab_pin.sym} 1000 -560 0 1 {name=l29 lab=OUTP}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 -300 0 1 {name=M9
body=VSS
L=0.3
W=60
nf=12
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
T {as M10} 1060 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -300 0 1 {name=l30 lab=GP}
N 1000 -270 1000 70 {lab=FP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 100 0 1 {name=M11[10:0]
body=VSS
L=4
W=20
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
T {as M12} 1060 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 100 0 1 {name=l31 lab=VBN}
N 1000 130 1000 900 {lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 50 200 0 0 {name=CO
W=11.47
L=11.47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {0.27 pF across the outputs, 0.54 pF a side, for differential
noise; it gives back what the CMFB's sense and refresh
capacitors add to the outputs in p2, so that ss_hot over
mismatch keeps its settling} 100 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 50 170 0 0 {name=l32 lab=OUTP}
C {lab_pin.sym} 50 230 0 0 {name=l33 lab=OUTN}

T {Booster, OUTN side} -1640 -980 0 0 0.4 0.4 {}
T {Level shift and amplifier. FP or FN = Vgs(MBA) + V(BC) - Vgs(MBD),
near 0.18 V hot and 0.12 V cold. The amplifier's current
is capped at 50 uA by MCAP, so a steered pair cannot
drive the cascode gate to ground.} -1700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1520 -800 0 0 {name=MBSN
body=VDD
L=2
W=60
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
T {10 uA level-shift bias} -1700 -860 0 0 0.2 0.2 {}
N -1500 -900 -1500 -830 {lab=VDD}
C {lab_pin.sym} -1540 -800 0 0 {name=l34 lab=VBP}
N -1500 -770 -1500 -710 {lab=XSN}
C {lab_pin.sym} -1500 -740 0 0 {name=l35 lab=XSN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1520 -680 0 0 {name=MBSCN
body=VDD
L=1
W=20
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
T {cascoded like the replica, so
the current is 10 uA exactly} -1720 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 -680 0 0 {name=l36 lab=VBPC}
N -1500 -650 -1500 -330 {lab=QN}
C {lab_pin.sym} -1500 -500 0 0 {name=l37 lab=QN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1520 -300 0 0 {name=MBDN
body=VSS
L=1
W=12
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
T {level-shift diode at a
quarter of MBA's density} -1720 -340 0 0 0.2 0.2 {}
N -1540 -300 -1540 -340 {lab=QN}
N -1540 -340 -1500 -340 {lab=QN}
N -1500 -270 -1500 -240 {lab=FN}
C {lab_pin.sym} -1500 -240 0 0 {name=l38 lab=FN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1320 -800 0 0 {name=MBLN[3:0]
body=VDD
L=2
W=60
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
T {amplifier load, 40 uA} -1280 -860 0 0 0.2 0.2 {}
N -1300 -900 -1300 -830 {lab=VDD}
C {lab_pin.sym} -1340 -800 0 0 {name=l39 lab=VBP}
N -1300 -770 -1300 -710 {lab=YN}
C {lab_pin.sym} -1300 -740 0 1 {name=l40 lab=YN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1320 -680 0 0 {name=MBCN
body=VDD
L=0.5
W=20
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
T {load cascode for the
booster's gain} -1280 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} -1340 -680 0 0 {name=l41 lab=VBPC}
N -1300 -650 -1300 -330 {lab=GN}
C {lab_pin.sym} -1300 -560 0 1 {name=l42 lab=GN}
N -1300 -480 -1180 -480 {lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1180 -450 0 0 {name=CCN
W=27
L=27
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {1.46 pF: the booster crosses over
above the closed loop and below
the folding-node pole} -1140 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 -420 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1320 -300 0 0 {name=MBAN
body=VSS
L=2
W=20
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
T {amplifier, 40 uA} -1280 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -1340 -300 0 0 {name=l44 lab=QN}
N -1300 -270 -1300 70 {lab=BCN}
C {lab_pin.sym} -1300 0 0 1 {name=l45 lab=BCN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1320 100 0 0 {name=MCAPN[4:0]
body=VSS
L=4
W=20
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
T {current cap, 5 sink units,
50 uA: 10 uA above rest} -1280 130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1340 100 0 0 {name=l46 lab=VBN}
N -1300 130 -1300 900 {lab=VSS}

T {Booster, OUTP side} 1500 -980 0 0 0.4 0.4 {}
T {as the OUTN side} 1500 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 -800 0 1 {name=MBSP
body=VDD
L=2
W=60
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
N 1600 -900 1600 -830 {lab=VDD}
C {lab_pin.sym} 1640 -800 0 1 {name=l47 lab=VBP}
N 1600 -770 1600 -710 {lab=XSP}
C {lab_pin.sym} 1600 -740 0 1 {name=l48 lab=XSP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 -680 0 1 {name=MBSCP
body=VDD
L=1
W=20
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
C {lab_pin.sym} 1640 -680 0 1 {name=l49 lab=VBPC}
N 1600 -650 1600 -330 {lab=QP}
C {lab_pin.sym} 1600 -500 0 1 {name=l50 lab=QP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1620 -300 0 1 {name=MBDP
body=VSS
L=1
W=12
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
N 1640 -300 1640 -340 {lab=QP}
N 1600 -340 1640 -340 {lab=QP}
N 1600 -270 1600 -240 {lab=FP}
C {lab_pin.sym} 1600 -240 0 1 {name=l51 lab=FP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1420 -800 0 1 {name=MBLP[3:0]
body=VDD
L=2
W=60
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
N 1400 -900 1400 -830 {lab=VDD}
C {lab_pin.sym} 1440 -800 0 1 {name=l52 lab=VBP}
N 1400 -770 1400 -710 {lab=YP}
C {lab_pin.sym} 1400 -740 0 0 {name=l53 lab=YP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1420 -680 0 1 {name=MBCP
body=VDD
L=0.5
W=20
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
C {lab_pin.sym} 1440 -680 0 1 {name=l54 lab=VBPC}
N 1400 -650 1400 -330 {lab=GP}
C {lab_pin.sym} 1400 -560 0 0 {name=l55 lab=GP}
N 1280 -480 1400 -480 {lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -450 0 0 {name=CCP
W=27
L=27
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1280 -420 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1420 -300 0 1 {name=MBAP
body=VSS
L=2
W=20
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
C {lab_pin.sym} 1440 -300 0 1 {name=l57 lab=QP}
N 1400 -270 1400 70 {lab=BCP}
C {lab_pin.sym} 1400 0 0 0 {name=l58 lab=BCP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1420 100 0 1 {name=MCAPP[4:0]
body=VSS
L=4
W=20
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
C {lab_pin.sym} 1440 100 0 1 {name=l59 lab=VBN}
N 1400 130 1400 900 {lab=VSS}

T {Folding-node clamps} -2300 200 0 0 0.4 0.4 {}
T {A pfet_01v8 pair compares each folding node with VREF, 79 to 114 mV above
its rest level over the corners. Above VREF the pair's difference current
flows into the small diode MKDN, which drives the clamp and its copy at
twenty times that current, so the clamp gate is a low-impedance node and the
folding node is the clamp loop's only integrator. The copy is mirrored back
into the same side's output, so that output carries the pair's imbalance
while its cascode is cut off. Clamp, copy and mirror are off at rest (fold_
rows of the enhancer bench, schematic).} -2300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1920 560 0 0 {name=M20
body=VSS
L=0.15
W=10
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
T {clamp, twenty times MKDN} -1880 600 0 0 0.2 0.2 {}
C {lab_pin.sym} -1900 530 0 0 {name=l65 lab=FN}
C {lab_pin.sym} -1940 560 0 0 {name=l66 lab=KN}
C {lab_pin.sym} -1900 590 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1720 560 0 0 {name=M22
body=VSS
L=0.15
W=10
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
T {copy of the clamp} -1680 600 0 0 0.2 0.2 {}
C {lab_pin.sym} -1700 530 0 0 {name=l68 lab=MRN}
C {lab_pin.sym} -1740 560 0 0 {name=l69 lab=KN}
C {lab_pin.sym} -1700 590 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1520 440 0 0 {name=M24
body=VDD
L=0.5
W=10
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
T {mirror diode, standard Vt
so the output leaks little} -1480 380 0 0 0.2 0.2 {}
C {lab_pin.sym} -1500 410 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -1540 440 0 0 {name=l75 lab=MRN}
C {lab_pin.sym} -1500 470 0 0 {name=l76 lab=MRN}
C {sky130_fd_pr/pfet3_01v8.sym} -1120 440 0 0 {name=M26
body=VDD
L=0.5
W=10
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
T {returns the clamp
current to OUTN} -1080 380 0 0 0.2 0.2 {}
C {lab_pin.sym} -1100 410 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -1140 440 0 0 {name=l78 lab=MRN}
C {lab_pin.sym} -1100 470 0 0 {name=l79 lab=OUTN}

T {as the FN side} 1500 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 560 0 0 {name=M19
body=VSS
L=0.15
W=10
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
C {lab_pin.sym} 1740 530 0 0 {name=l85 lab=FP}
C {lab_pin.sym} 1700 560 0 0 {name=l86 lab=KP}
C {lab_pin.sym} 1740 590 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 560 0 0 {name=M21
body=VSS
L=0.15
W=10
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
C {lab_pin.sym} 1940 530 0 0 {name=l88 lab=MRP}
C {lab_pin.sym} 1900 560 0 0 {name=l89 lab=KP}
C {lab_pin.sym} 1940 590 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 440 0 0 {name=M23
body=VDD
L=0.5
W=10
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
C {lab_pin.sym} 2140 410 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2100 440 0 0 {name=l95 lab=MRP}
C {lab_pin.sym} 2140 470 0 0 {name=l96 lab=MRP}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 440 0 0 {name=M25
body=VDD
L=0.5
W=10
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
C {lab_pin.sym} 2340 410 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2300 440 0 0 {name=l98 lab=MRP}
C {lab_pin.sym} 2340 470 0 0 {name=l99 lab=OUTP}

T {Clamp comparators} -2300 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2120 1080 0 0 {name=MKTN
body=VDD
L=2
W=30
nf=3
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
T {half a bias unit, 5.4 uA} -2080 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} -2100 1050 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -2140 1080 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} -2100 1110 0 0 {name=l203 lab=KSN}
C {sky130_fd_pr/pfet3_01v8.sym} -2120 1200 0 0 {name=MKAN
body=VDD
L=0.35
W=10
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
T {standard Vt, so it stays in
saturation with its gate about
0.6 V below its drain} -2080 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -2100 1170 0 0 {name=l204 lab=KSN}
C {lab_pin.sym} -2140 1200 0 0 {name=l205 lab=FN}
C {lab_pin.sym} -2100 1230 0 0 {name=l206 lab=KAN}
C {sky130_fd_pr/pfet3_01v8.sym} -1920 1200 0 0 {name=MKBN
body=VDD
L=0.35
W=10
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
T {as MKAN} -1880 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -1900 1170 0 0 {name=l207 lab=KSN}
C {lab_pin.sym} -1940 1200 0 0 {name=l208 lab=VREF}
C {lab_pin.sym} -1900 1230 0 0 {name=l209 lab=KN}
C {sky130_fd_pr/nfet3_01v8.sym} -2120 1360 0 0 {name=MKMN
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
T {mirror diode, long for matching} -2080 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} -2100 1330 0 0 {name=l210 lab=KAN}
C {lab_pin.sym} -2140 1360 0 0 {name=l211 lab=KAN}
C {lab_pin.sym} -2100 1390 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1920 1360 0 0 {name=MKON
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
T {holds the clamp gate low
while the node rests} -1880 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} -1900 1330 0 0 {name=l213 lab=KN}
C {lab_pin.sym} -1940 1360 0 0 {name=l214 lab=KAN}
C {lab_pin.sym} -1900 1390 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1720 1360 0 0 {name=MKDN
body=VSS
L=0.15
W=0.5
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
T {clamp-gate diode, a twentieth
of the clamp, which can then
take 107 uA} -1680 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} -1700 1330 0 0 {name=l216 lab=KN}
C {lab_pin.sym} -1740 1360 0 0 {name=l217 lab=KN}
C {lab_pin.sym} -1700 1390 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1520 1080 0 0 {name=MKTP
body=VDD
L=2
W=30
nf=3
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
T {as MKTN} 1560 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1050 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1500 1080 0 0 {name=l220 lab=VBP}
C {lab_pin.sym} 1540 1110 0 0 {name=l221 lab=KSP}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 1200 0 0 {name=MKAP
body=VDD
L=0.35
W=10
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
T {as MKAN} 1560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1170 0 0 {name=l222 lab=KSP}
C {lab_pin.sym} 1500 1200 0 0 {name=l223 lab=FP}
C {lab_pin.sym} 1540 1230 0 0 {name=l224 lab=KAP}
C {sky130_fd_pr/pfet3_01v8.sym} 1720 1200 0 0 {name=MKBP
body=VDD
L=0.35
W=10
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
T {as MKAP} 1760 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1170 0 0 {name=l225 lab=KSP}
C {lab_pin.sym} 1700 1200 0 0 {name=l226 lab=VREF}
C {lab_pin.sym} 1740 1230 0 0 {name=l227 lab=KP}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 1360 0 0 {name=MKMP
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
T {as MKMN} 1560 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 1330 0 0 {name=l228 lab=KAP}
C {lab_pin.sym} 1500 1360 0 0 {name=l229 lab=KAP}
C {lab_pin.sym} 1540 1390 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 1360 0 0 {name=MKOP
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
T {as MKON} 1760 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 1330 0 0 {name=l231 lab=KP}
C {lab_pin.sym} 1700 1360 0 0 {name=l232 lab=KAP}
C {lab_pin.sym} 1740 1390 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 1360 0 0 {name=MKDP
body=VSS
L=0.15
W=0.5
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
T {as MKDN} 1960 1400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 1330 0 0 {name=l234 lab=KP}
C {lab_pin.sym} 1900 1360 0 0 {name=l235 lab=KP}
C {lab_pin.sym} 1940 1390 0 0 {name=l236 lab=VSS}

T {Ceilings on the cascode gates} -1500 1500 0 0 0.4 0.4 {}
T {A replica of the NMOS cascode at a higher current density sets VGRN and
VGRP 23 to 41 mV above the cascode gate's rest level over the corners
(ceiling_gap of the enhancer bench, schematic). When a cascode falls into
triode at full scale its gate climbs past the replica, and the pair's
difference current, rectified and mirrored four times, pulls the gate down.
Below the trip the pull-down is off, so the boosted gain stays.} -1500 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2200 1760 0 0 {name=MLSN
body=VDD
L=2
W=20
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
T {a third of a bias unit, 3.7 uA} -2160 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} -2180 1730 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} -2220 1760 0 0 {name=l238 lab=VBP}
C {lab_pin.sym} -2180 1790 0 0 {name=l239 lab=VGRN}
C {sky130_fd_pr/nfet3_01v8.sym} -2200 1880 0 0 {name=MLRN
body=VSS
L=0.3
W=3.3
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
T {cascode replica at 1.7 times
the current density of M10} -2160 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} -2180 1850 0 0 {name=l240 lab=VGRN}
C {lab_pin.sym} -2220 1880 0 0 {name=l241 lab=VGRN}
C {lab_pin.sym} -2180 1910 0 0 {name=l242 lab=FN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -2200 2000 0 0 {name=MLKN
body=VSS
L=4
W=7.3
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
T {takes the replica current back;
W = 7.3 matches MLSN} -2160 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -2180 1970 0 0 {name=l243 lab=FN}
C {lab_pin.sym} -2220 2000 0 0 {name=l244 lab=VBN}
C {lab_pin.sym} -2180 2030 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -2000 1880 0 0 {name=MLAN
body=VSS
L=1
W=10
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
T {NMOS pair, a quarter of the
offset of an lvt PMOS pair} -1960 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} -1980 1850 0 0 {name=l246 lab=LAN}
C {lab_pin.sym} -2020 1880 0 0 {name=l247 lab=GN}
C {lab_pin.sym} -1980 1910 0 0 {name=l248 lab=LTN}
C {sky130_fd_pr/nfet3_01v8.sym} -1800 1880 0 0 {name=MLBN
body=VSS
L=1
W=10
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
T {as MLAN} -1760 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 1850 0 0 {name=l249 lab=LBN}
C {lab_pin.sym} -1820 1880 0 0 {name=l250 lab=VGRN}
C {lab_pin.sym} -1780 1910 0 0 {name=l251 lab=LTN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1900 2000 0 0 {name=MLTN
body=VSS
L=1
W=8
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
T {W 8 at L 1, about 8.5 uA at tt (from the 4.1 uA that both tails add to the quiescent current over L 2): a stronger ceiling, so that the cascode gate's slow regulation near the trip leaves no tail past a 200 ns phase at ff_hot; it also slews the mirror node 0.6 V within the step through the drawn wiring} -1860 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -1880 1970 0 0 {name=l252 lab=LTN}
C {lab_pin.sym} -1920 2000 0 0 {name=l253 lab=VBN}
C {lab_pin.sym} -1880 2030 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -1800 1760 0 0 {name=MLMN
body=VDD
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
model=pfet_01v8
spiceprefix=X
}
T {mirror diode, long for matching} -1760 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} -1780 1730 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} -1820 1760 0 0 {name=l256 lab=LBN}
C {lab_pin.sym} -1780 1790 0 0 {name=l257 lab=LBN}
C {sky130_fd_pr/pfet3_01v8.sym} -1600 1760 0 0 {name=MLCN
body=VDD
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
model=pfet_01v8
spiceprefix=X
}
T {as MLMN} -1560 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} -1580 1730 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} -1620 1760 0 0 {name=l259 lab=LBN}
C {lab_pin.sym} -1580 1790 0 0 {name=l260 lab=LAN}
C {sky130_fd_pr/pfet3_01v8.sym} -1400 1760 0 0 {name=MLDN
body=VDD
L=0.5
W=0.5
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
T {rectifier, on once MLAN carries
more than MLBN. Small, so it
turns on within nanoseconds} -1360 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} -1380 1730 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} -1420 1760 0 0 {name=l262 lab=LAN}
C {lab_pin.sym} -1380 1790 0 0 {name=l263 lab=LAN}
C {sky130_fd_pr/pfet3_01v8.sym} -1200 1760 0 0 {name=MLEN
body=VDD
L=0.5
W=0.5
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
T {as MLDN} -1160 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 1730 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} -1220 1760 0 0 {name=l265 lab=LAN}
C {lab_pin.sym} -1180 1790 0 0 {name=l266 lab=LXN}
C {sky130_fd_pr/nfet3_01v8.sym} -1200 1880 0 0 {name=MLFN
body=VSS
L=0.5
W=0.5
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
T {pull-down diode, small for speed} -1160 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 1850 0 0 {name=l267 lab=LXN}
C {lab_pin.sym} -1220 1880 0 0 {name=l268 lab=LXN}
C {lab_pin.sym} -1180 1910 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} -1000 1880 0 0 {name=MLGN
body=VSS
L=0.5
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
T {pull-down, four times MLFN,
up to 7.5 uA from the gate} -960 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1850 0 0 {name=l270 lab=GN}
C {lab_pin.sym} -1020 1880 0 0 {name=l271 lab=LXN}
C {lab_pin.sym} -980 1910 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 1760 0 0 {name=MLSP
body=VDD
L=2
W=20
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
T {as MLSN} 440 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1730 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 380 1760 0 0 {name=l274 lab=VBP}
C {lab_pin.sym} 420 1790 0 0 {name=l275 lab=VGRP}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1880 0 0 {name=MLRP
body=VSS
L=0.3
W=3.3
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
T {as MLRN} 440 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1850 0 0 {name=l276 lab=VGRP}
C {lab_pin.sym} 380 1880 0 0 {name=l277 lab=VGRP}
C {lab_pin.sym} 420 1910 0 0 {name=l278 lab=FP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 2000 0 0 {name=MLKP
body=VSS
L=4
W=7.3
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
T {as MLKN} 440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1970 0 0 {name=l279 lab=FP}
C {lab_pin.sym} 380 2000 0 0 {name=l280 lab=VBN}
C {lab_pin.sym} 420 2030 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 600 1880 0 0 {name=MLAP
body=VSS
L=1
W=10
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
T {as MLAN} 640 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1850 0 0 {name=l282 lab=LAP}
C {lab_pin.sym} 580 1880 0 0 {name=l283 lab=GP}
C {lab_pin.sym} 620 1910 0 0 {name=l284 lab=LTP}
C {sky130_fd_pr/nfet3_01v8.sym} 800 1880 0 0 {name=MLBP
body=VSS
L=1
W=10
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
T {as MLAP} 840 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1850 0 0 {name=l285 lab=LBP}
C {lab_pin.sym} 780 1880 0 0 {name=l286 lab=VGRP}
C {lab_pin.sym} 820 1910 0 0 {name=l287 lab=LTP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 2000 0 0 {name=MLTP
body=VSS
L=1
W=8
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
T {as MLTN} 740 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1970 0 0 {name=l288 lab=LTP}
C {lab_pin.sym} 680 2000 0 0 {name=l289 lab=VBN}
C {lab_pin.sym} 720 2030 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 800 1760 0 0 {name=MLMP
body=VDD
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
model=pfet_01v8
spiceprefix=X
}
T {as MLMN} 840 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1730 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 780 1760 0 0 {name=l292 lab=LBP}
C {lab_pin.sym} 820 1790 0 0 {name=l293 lab=LBP}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 1760 0 0 {name=MLCP
body=VDD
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
model=pfet_01v8
spiceprefix=X
}
T {as MLMP} 1040 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1730 0 0 {name=l294 lab=VDD}
C {lab_pin.sym} 980 1760 0 0 {name=l295 lab=LBP}
C {lab_pin.sym} 1020 1790 0 0 {name=l296 lab=LAP}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 1760 0 0 {name=MLDP
body=VDD
L=0.5
W=0.5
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
T {as MLDN} 1240 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1730 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1180 1760 0 0 {name=l298 lab=LAP}
C {lab_pin.sym} 1220 1790 0 0 {name=l299 lab=LAP}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1760 0 0 {name=MLEP
body=VDD
L=0.5
W=0.5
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
T {as MLDP} 1440 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1730 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 1380 1760 0 0 {name=l301 lab=LAP}
C {lab_pin.sym} 1420 1790 0 0 {name=l302 lab=LXP}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 1880 0 0 {name=MLFP
body=VSS
L=0.5
W=0.5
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
T {as MLFN} 1440 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1850 0 0 {name=l303 lab=LXP}
C {lab_pin.sym} 1380 1880 0 0 {name=l304 lab=LXP}
C {lab_pin.sym} 1420 1910 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 1880 0 0 {name=MLGP
body=VSS
L=0.5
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
T {as MLGN} 1640 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1850 0 0 {name=l306 lab=GP}
C {lab_pin.sym} 1580 1880 0 0 {name=l307 lab=LXP}
C {lab_pin.sym} 1620 1910 0 0 {name=l308 lab=VSS}

T {Clamp reference} -300 960 0 0 0.4 0.4 {}
T {VREF replicates the boosters' rest level at 2.8 uA, each device at the
density of the one that it stands for: the current cap (MVC), the amplifier
(MVA) and the level-shift diode (MVF). The res_high_po resistor RV lifts it
by about 0.1 V. Both clamps share VREF.} -300 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -200 1200 0 0 {name=MVS
body=VDD
L=2
W=15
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
T {a quarter of a bias unit, 2.8 uA} -160 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 1170 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} -220 1200 0 0 {name=l310 lab=VBP}
C {lab_pin.sym} -180 1230 0 0 {name=l311 lab=VRT}
C {sky130_fd_pr/res_high_po.sym} -180 1320 0 0 {name=RV
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
T {about 87 mV at 2.8 uA} -140 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 1290 0 0 {name=l312 lab=VRT}
C {lab_pin.sym} -200 1320 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} -180 1350 0 0 {name=l314 lab=VRQ}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 1440 0 0 {name=MVA
body=VSS
L=2
W=1.4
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
T {MBAN at its density} -160 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 1410 0 0 {name=l315 lab=VRQ}
C {lab_pin.sym} -220 1440 0 0 {name=l316 lab=VRQ}
C {lab_pin.sym} -180 1470 0 0 {name=l317 lab=VRB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 1560 0 0 {name=MVC
body=VSS
L=4
W=7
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
T {MCAPN at its share of
capacity, 80%} -160 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 1530 0 0 {name=l318 lab=VRB}
C {lab_pin.sym} -220 1560 0 0 {name=l319 lab=VBN}
C {lab_pin.sym} -180 1590 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 1200 0 0 {name=MVF
body=VSS
L=1
W=1.5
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
T {MBDN at its density} 240 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1170 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l322 lab=VRT}
C {lab_pin.sym} 220 1230 0 0 {name=l323 lab=VREF}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 1320 0 0 {name=MVK
body=VSS
L=4
W=2.5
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
T {an eighth of a sink unit, 1.1 uA} 240 1360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1290 0 0 {name=l324 lab=VREF}
C {lab_pin.sym} 180 1320 0 0 {name=l325 lab=VBN}
C {lab_pin.sym} 220 1350 0 0 {name=l326 lab=VSS}
