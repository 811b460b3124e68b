v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -1300 -900 0 0 0.6 0.6 {}
T {In p1 (C1 high) the refresh capacitors are charged between VCMO and VBCM. In p2 (C2 high)
they are placed across the sense capacitors, which drive CMC. The DC gain from the output common
mode to CMC is one, so the output common mode sits off VCMO by the OTA's CMFB gate at balance
minus VBCM, and the bias cell's VBCM replica must match that device.} -1300 -840 0 0 0.3 0.3 {}
C {iopin.sym} -1700 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1700 -460 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1700 -420 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -1700 -380 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -1700 -340 0 0 {name=p5 lab=CMC}
C {iopin.sym} -1700 -300 0 0 {name=p6 lab=VCMO}
C {iopin.sym} -1700 -260 0 0 {name=p7 lab=VBCM}
C {ipin.sym} -1700 -220 0 0 {name=p8 lab=C1}
C {ipin.sym} -1700 -180 0 0 {name=p9 lab=C1B}
C {ipin.sym} -1700 -140 0 0 {name=p10 lab=C2}
C {ipin.sym} -1700 -100 0 0 {name=p11 lab=C2B}
T {OUTP side} -1100 -640 0 0 0.5 0.5 {}
T {OUTN side} 700 -640 0 0 0.5 0.5 {}

T {Sense} -340 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CSP
W=8.51
L=10.68
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {187 fF sense: with the refresh, 0.75 pF on CMC
against the CMFB gates' 0.76 pF, so that CMC's
charge carries less of the earlier phases'
common mode into a full-scale step} -200 -20 0 0 0.2 0.2 {}
N -300 -440 -300 -30 {lab=OUTP}
C {lab_pin.sym} -300 -440 0 0 {name=l1 lab=OUTP}
N -300 30 -300 250 {lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSN
W=8.51
L=10.68
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {as CSP} 400 -20 0 0 0.2 0.2 {}
N 300 -440 300 -30 {lab=OUTN}
C {lab_pin.sym} 300 -440 0 1 {name=l2 lab=OUTN}
N 300 30 300 250 {lab=CMC}
N -520 250 520 250 {lab=CMC}
N 0 250 0 380 {lab=CMC}
C {lab_pin.sym} 0 380 0 0 {name=l3 lab=CMC}

T {p2} -580 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -550 -320 3 1 {name=MN5
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -550 -180 1 1 {name=MP5
body=VDD
L=0.35
W=0.42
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
T {as MN1, MP1} -590 -90 0 0 0.2 0.2 {}
N -550 -340 -550 -370 {lab=C2}
C {lab_pin.sym} -550 -370 0 0 {name=l4 lab=C2}
N -550 -160 -550 -130 {lab=C2B}
C {lab_pin.sym} -550 -130 0 0 {name=l5 lab=C2B}
N -580 -300 -580 -200 {lab=RPT}
N -520 -300 -520 -200 {lab=OUTP}
N -520 -250 -300 -250 {lab=OUTP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -550 180 3 1 {name=MN6
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -550 320 1 1 {name=MP6
body=VDD
L=0.35
W=0.84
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
T {twice MN1, MP1,
with dummies} -590 410 0 0 0.2 0.2 {}
N -550 160 -550 130 {lab=C2}
C {lab_pin.sym} -550 130 0 0 {name=l6 lab=C2}
N -550 340 -550 370 {lab=C2B}
C {lab_pin.sym} -550 370 0 0 {name=l7 lab=C2B}
N -580 200 -580 300 {lab=RPB}
N -520 200 -520 300 {lab=CMC}

T {Refresh} -860 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 0 0 0 {name=CRP
W=5.97
L=15.17
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {187 fF refresh, equal to the sense, so that each
p2 refreshes half the sense charge and the common
mode of a full-scale phase depends less on the
phases before} -700 -20 0 0 0.2 0.2 {}
N -1020 -250 -580 -250 {lab=RPT}
C {lab_wire.sym} -700 -250 0 0 {name=l8 lab=RPT}
N -800 -250 -800 -30 {lab=RPT}
N -1020 250 -580 250 {lab=RPB}
C {lab_wire.sym} -700 250 0 0 {name=l9 lab=RPB}
N -800 30 -800 250 {lab=RPB}

T {p1} -1080 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1050 -320 1 0 {name=MN1
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1050 -180 3 0 {name=MP1
body=VDD
L=0.35
W=0.42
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
T {Minimum size, ample for
187 fF in 97 ns. The PMOS
is lvt to pass mid-supply
and VBCM.} -1300 -110 0 0 0.2 0.2 {}
N -1050 -340 -1050 -370 {lab=C1}
C {lab_pin.sym} -1050 -370 0 0 {name=l10 lab=C1}
N -1050 -160 -1050 -130 {lab=C1B}
C {lab_pin.sym} -1050 -130 0 0 {name=l11 lab=C1B}
N -1080 -300 -1080 -200 {lab=VCMO}
N -1020 -300 -1020 -200 {lab=RPT}
N -1250 -250 -1080 -250 {lab=VCMO}
C {lab_pin.sym} -1250 -250 0 0 {name=l12 lab=VCMO}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1050 180 1 0 {name=MN2
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1050 320 3 0 {name=MP2
body=VDD
L=0.35
W=0.84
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
T {twice MN1, MP1} -1090 410 0 0 0.2 0.2 {}
N -1050 160 -1050 130 {lab=C1}
C {lab_pin.sym} -1050 130 0 0 {name=l13 lab=C1}
N -1050 340 -1050 370 {lab=C1B}
C {lab_pin.sym} -1050 370 0 0 {name=l14 lab=C1B}
N -1080 200 -1080 300 {lab=VBCM}
N -1020 200 -1020 300 {lab=RPB}
N -1250 250 -1080 250 {lab=VBCM}
C {lab_pin.sym} -1250 250 0 0 {name=l15 lab=VBCM}

T {p2} 520 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 550 -320 1 0 {name=MN7
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 550 -180 3 0 {name=MP7
body=VDD
L=0.35
W=0.42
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
T {as MN1, MP1} 510 -90 0 0 0.2 0.2 {}
N 550 -340 550 -370 {lab=C2}
C {lab_pin.sym} 550 -370 0 0 {name=l16 lab=C2}
N 550 -160 550 -130 {lab=C2B}
C {lab_pin.sym} 550 -130 0 0 {name=l17 lab=C2B}
N 520 -300 520 -200 {lab=OUTN}
N 580 -300 580 -200 {lab=RNT}
N 300 -250 520 -250 {lab=OUTN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 550 180 1 0 {name=MN8
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 550 320 3 0 {name=MP8
body=VDD
L=0.35
W=0.84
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
T {twice MN1, MP1,
with dummies} 510 410 0 0 0.2 0.2 {}
N 550 160 550 130 {lab=C2}
C {lab_pin.sym} 550 130 0 0 {name=l18 lab=C2}
N 550 340 550 370 {lab=C2B}
C {lab_pin.sym} 550 370 0 0 {name=l19 lab=C2B}
N 520 200 520 300 {lab=CMC}
N 580 200 580 300 {lab=RNB}

T {Refresh} 740 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CRN
W=5.97
L=15.17
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {as CRP} 900 -20 0 0 0.2 0.2 {}
N 580 -250 1020 -250 {lab=RNT}
C {lab_wire.sym} 700 -250 0 0 {name=l20 lab=RNT}
N 800 -250 800 -30 {lab=RNT}
N 580 250 1020 250 {lab=RNB}
C {lab_wire.sym} 700 250 0 0 {name=l21 lab=RNB}
N 800 30 800 250 {lab=RNB}

T {p1} 1020 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1050 -320 3 1 {name=MN3
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1050 -180 1 1 {name=MP3
body=VDD
L=0.35
W=0.42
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
T {as MN1, MP1} 1010 -90 0 0 0.2 0.2 {}
N 1050 -340 1050 -370 {lab=C1}
C {lab_pin.sym} 1050 -370 0 0 {name=l22 lab=C1}
N 1050 -160 1050 -130 {lab=C1B}
C {lab_pin.sym} 1050 -130 0 0 {name=l23 lab=C1B}
N 1020 -300 1020 -200 {lab=RNT}
N 1080 -300 1080 -200 {lab=VCMO}
N 1080 -250 1250 -250 {lab=VCMO}
C {lab_pin.sym} 1250 -250 0 1 {name=l24 lab=VCMO}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1050 180 3 1 {name=MN4
body=VSS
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1050 320 1 1 {name=MP4
body=VDD
L=0.35
W=0.84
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
T {twice MN1, MP1} 1010 410 0 0 0.2 0.2 {}
N 1050 160 1050 130 {lab=C1}
C {lab_pin.sym} 1050 130 0 0 {name=l25 lab=C1}
N 1050 340 1050 370 {lab=C1B}
C {lab_pin.sym} 1050 370 0 0 {name=l26 lab=C1B}
N 1020 200 1020 300 {lab=RNB}
N 1080 200 1080 300 {lab=VBCM}
N 1080 250 1250 250 {lab=VBCM}
C {lab_pin.sym} 1250 250 0 1 {name=l27 lab=VBCM}

T {Dummies} -1300 600 0 0 0.4 0.4 {}
T {The four switches on the CMC and VBCM side are twice the minimum width. Each p2 switch
has a dummy of each type on CMC, shorted and driven by the opposite clock, which takes back
the charge that the switch moves at its edges. The dummies are 0.65 um wide, which keeps the
settle bench's starting common mode inside its 5 mV row at the five corners. The p1 switches have
no dummies: half-width dummies on the refresh capacitors left a steady common-mode offset of
18 mV after start-up at ff, 1.62 V, 125 C (startup bench, schematic).} -1300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 880 0 0 {name=MND6
body=VSS
L=0.15
W=0.65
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
T {dummy of MN6} 240 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 850 0 0 {name=l113 lab=CMC}
C {lab_pin.sym} 180 880 0 0 {name=l114 lab=C2B}
C {lab_pin.sym} 220 910 0 0 {name=l115 lab=CMC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 880 0 0 {name=MPD6
body=VDD
L=0.35
W=0.65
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
T {dummy of MP6} 540 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 850 0 0 {name=l116 lab=CMC}
C {lab_pin.sym} 480 880 0 0 {name=l117 lab=C2}
C {lab_pin.sym} 520 910 0 0 {name=l118 lab=CMC}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 880 0 0 {name=MND8
body=VSS
L=0.15
W=0.65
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
T {dummy of MN8} 940 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 0 {name=l119 lab=CMC}
C {lab_pin.sym} 880 880 0 0 {name=l120 lab=C2B}
C {lab_pin.sym} 920 910 0 0 {name=l121 lab=CMC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 880 0 0 {name=MPD8
body=VDD
L=0.35
W=0.65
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
T {dummy of MP8} 1240 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 850 0 0 {name=l122 lab=CMC}
C {lab_pin.sym} 1180 880 0 0 {name=l123 lab=C2}
C {lab_pin.sym} 1220 910 0 0 {name=l124 lab=CMC}
