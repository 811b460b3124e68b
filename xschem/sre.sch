v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1900 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1900 -120 0 0 {name=p3 lab=VDDX}
C {iopin.sym} -1900 -80 0 0 {name=p4 lab=VSSX}
C {ipin.sym} -1900 -40 0 0 {name=p5 lab=INP}
C {ipin.sym} -1900 0 0 0 {name=p6 lab=INN}
C {iopin.sym} -1900 40 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -1900 80 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -1900 120 0 0 {name=p9 lab=EN}
C {ipin.sym} -1900 160 0 0 {name=p10 lab=ENB}
C {iopin.sym} -1900 200 0 0 {name=p11 lab=ISRE}
T {ISRE is sunk by the bias cell, 10 uA at tt.
The enhancer runs in p2 (EN high) only.} -1900 280 0 0 0.2 0.2 {}
T {Bias} -1440 -120 0 0 0.4 0.4 {}
C {lab_pin.sym} -1440 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -1440 0 -1380 0 {lab=VDD}
N -1380 0 -1180 0 {lab=VDD}
N -1180 0 -820 0 {lab=VDD}
N -820 0 -420 0 {lab=VDD}
C {lab_pin.sym} -1440 800 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -1440 800 -1180 800 {lab=VSS}
N -1180 800 -820 800 {lab=VSS}
N -820 800 -420 800 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1360 100 0 1 {name=MDIODE[3:0]
body=VDD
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
N -1380 0 -1380 70 {lab=VDD}
N -1380 130 -1380 200 {lab=ISRE}
N -1380 200 -1300 200 {lab=ISRE}
N -1300 100 -1300 200 {lab=ISRE}
N -1340 100 -1300 100 {lab=ISRE}
N -1300 100 -1220 100 {lab=ISRE}
N -1440 200 -1380 200 {lab=ISRE}
C {lab_pin.sym} -1440 200 0 0 {name=l3 sig_type=std_logic lab=ISRE}
T {ISRE diode, four units
of 2.5 uA; L = 1 keeps
every copy accurate} -1500 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1200 100 0 0 {name=MFEED[1:0]
body=VDD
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
N -1180 0 -1180 70 {lab=VDD}
T {5 uA into the
NMOS reference} -1160 160 0 0 0.2 0.2 {}
N -1180 130 -1180 600 {lab=VR}
N -1180 600 -1180 650 {lab=VR}
N -1180 600 -1100 600 {lab=VR}
N -1100 600 -1100 680 {lab=VR}
N -1140 680 -1100 680 {lab=VR}
N -1100 680 -1040 680 {lab=VR}
C {lab_pin.sym} -1040 680 0 1 {name=l6 sig_type=std_logic lab=VR}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1160 680 0 1 {name=MNREF[1:0]
body=VSS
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
N -1180 710 -1180 800 {lab=VSS}
T {NMOS reference, 2.5 uA a unit,
for the pull-side dead zone} -1160 830 0 0 0.2 0.2 {}
T {Clamp gate drivers} -900 -120 0 0 0.4 0.4 {}
T {The clamp gates slew through the L = 1 limiters, so the clamps neither kick
their gate nodes nor release before the next stage's load has settled. The
limiters sit next to the output so that the overlap and stored charge of the
rail switches never reach HN and HP.} -900 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -840 100 0 0 {name=MSPHN
body=VDD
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
N -820 0 -820 70 {lab=VDD}
T {switch at the rail,
away from the output} -690 70 0 0 0.2 0.2 {}
N -820 130 -820 210 {lab=SUHN}
C {sky130_fd_pr/pfet3_01v8.sym} -800 240 0 1 {name=MSUHN
body=VDD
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
C {lab_pin.sym} -780 240 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {limiter, about 1 ns
edges on HN} -700 250 0 0 0.2 0.2 {}
N -820 270 -820 380 {lab=HN}
N -820 380 -820 490 {lab=HN}
N -820 380 -760 380 {lab=HN}
C {lab_pin.sym} -760 380 0 1 {name=l11 sig_type=std_logic lab=HN}
C {sky130_fd_pr/nfet3_01v8.sym} -800 520 0 1 {name=MSDHN
body=VSS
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
C {lab_pin.sym} -780 520 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MSUHN} -700 530 0 0 0.2 0.2 {}
N -820 550 -820 650 {lab=SDHN}
C {sky130_fd_pr/nfet3_01v8.sym} -840 680 0 0 {name=MSNHN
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
model=nfet_01v8
spiceprefix=X
}
N -820 710 -820 800 {lab=VSS}
T {as MSPHN} -690 700 0 0 0.2 0.2 {}
N -900 100 -860 100 {lab=EN}
N -900 680 -860 680 {lab=EN}
N -900 100 -900 380 {lab=EN}
N -900 380 -900 680 {lab=EN}
N -940 380 -900 380 {lab=EN}
C {lab_pin.sym} -940 380 0 0 {name=l15 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet3_01v8.sym} -440 100 0 0 {name=MSPHP
body=VDD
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
N -420 0 -420 70 {lab=VDD}
T {as MSPHN} -290 70 0 0 0.2 0.2 {}
N -420 130 -420 210 {lab=SUHP}
C {sky130_fd_pr/pfet3_01v8.sym} -400 240 0 1 {name=MSUHP
body=VDD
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
C {lab_pin.sym} -380 240 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {as MSUHN} -300 250 0 0 0.2 0.2 {}
N -420 270 -420 380 {lab=HP}
N -420 380 -420 490 {lab=HP}
N -420 380 -360 380 {lab=HP}
C {lab_pin.sym} -360 380 0 1 {name=l19 sig_type=std_logic lab=HP}
C {sky130_fd_pr/nfet3_01v8.sym} -400 520 0 1 {name=MSDHP
body=VSS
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
C {lab_pin.sym} -380 520 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {as MSUHN} -300 530 0 0 0.2 0.2 {}
N -420 550 -420 650 {lab=SDHP}
C {sky130_fd_pr/nfet3_01v8.sym} -440 680 0 0 {name=MSNHP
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
model=nfet_01v8
spiceprefix=X
}
N -420 710 -420 800 {lab=VSS}
T {as MSPHN} -290 700 0 0 0.2 0.2 {}
N -500 100 -460 100 {lab=ENB}
N -500 680 -460 680 {lab=ENB}
N -500 100 -500 380 {lab=ENB}
N -500 380 -500 680 {lab=ENB}
N -540 380 -500 380 {lab=ENB}
C {lab_pin.sym} -540 380 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_wire.sym} -820 170 0 0 {name=l24 sig_type=std_logic lab=SUHN}
C {lab_wire.sym} -820 600 0 0 {name=l25 sig_type=std_logic lab=SDHN}
C {lab_wire.sym} -420 170 0 0 {name=l26 sig_type=std_logic lab=SUHP}
C {lab_wire.sym} -420 600 0 0 {name=l27 sig_type=std_logic lab=SDHP}
T {P side: fires for INP - INN above the threshold, pushes OUTP and pulls OUTN} 100 -260 0 0 0.4 0.4 {}
C {lab_pin.sym} 280 0 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 280 0 350 0 {lab=VDD}
N 350 0 1250 0 {lab=VDD}
N 1250 0 1500 0 {lab=VDD}
N 1500 0 1750 0 {lab=VDD}
C {lab_pin.sym} 140 800 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 140 800 200 800 {lab=VSS}
N 200 800 500 800 {lab=VSS}
N 500 800 750 800 {lab=VSS}
N 750 800 1000 800 {lab=VSS}
N 1000 800 1250 800 {lab=VSS}
N 1250 800 2350 800 {lab=VSS}
N 2350 800 2600 800 {lab=VSS}
N 2600 800 2850 800 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 330 100 0 0 {name=MTAILP[7:0]
body=VDD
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
N 350 0 350 70 {lab=VDD}
N 270 100 310 100 {lab=ISRE}
C {lab_pin.sym} 270 100 0 0 {name=l103 sig_type=std_logic lab=ISRE}
T {pair tail, 20 uA: the rectifier
node needs the current for speed} 470 70 0 0 0.2 0.2 {}
N 350 130 350 190 {lab=TSP}
C {sky130_fd_pr/pfet3_01v8.sym} 330 220 0 0 {name=MENP
body=VDD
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
N 270 220 310 220 {lab=ENB}
C {lab_pin.sym} 270 220 0 0 {name=l105 sig_type=std_logic lab=ENB}
T {tail switch, the pair runs in p2 only} 470 200 0 0 0.2 0.2 {}
N 350 250 350 300 {lab=TP}
N 200 300 350 300 {lab=TP}
N 350 300 500 300 {lab=TP}
N 200 300 200 350 {lab=TP}
N 500 300 500 350 {lab=TP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 380 0 0 {name=MAP
body=TP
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
N 120 380 160 380 {lab=INP}
C {lab_pin.sym} 120 380 0 0 {name=l107 sig_type=std_logic lab=INP}
T {wide side, twice the narrow:
about 100 mV threshold at tt
with the dead zones} 225 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 520 380 0 1 {name=MBP
body=TP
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
N 540 380 580 380 {lab=INN}
C {lab_pin.sym} 580 380 0 1 {name=l109 sig_type=std_logic lab=INN}
T {narrow side drives the
rectifier node directly} 660 400 0 0 0.2 0.2 {}
N 200 410 200 600 {lab=DWP}
N 200 600 300 600 {lab=DWP}
N 200 600 200 650 {lab=DWP}
N 300 600 300 680 {lab=DWP}
N 240 680 300 680 {lab=DWP}
N 300 680 460 680 {lab=DWP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 680 0 1 {name=MDWP
body=VSS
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
N 200 710 200 800 {lab=VSS}
T {low-voltage diode, keeps the
pair saturated at a 0.3 V input} -160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 680 0 0 {name=MMWP
body=VSS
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
N 500 710 500 800 {lab=VSS}
T {subtracts the wide current
and pulls XP below balance} 400 830 0 0 0.2 0.2 {}
N 500 410 500 560 {lab=XP}
N 500 560 500 650 {lab=XP}
N 500 560 750 560 {lab=XP}
N 750 560 750 650 {lab=XP}
N 750 560 1000 560 {lab=XP}
C {sky130_fd_pr/nfet3_01v8.sym} 770 680 0 1 {name=MHXP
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
model=nfet_01v8
spiceprefix=X
}
N 790 680 830 680 {lab=ENB}
C {lab_pin.sym} 830 680 0 1 {name=l113 sig_type=std_logic lab=ENB}
N 750 710 750 800 {lab=VSS}
T {holds the rectifier
off in p1} 680 900 0 0 0.2 0.2 {}
N 1000 560 1000 610 {lab=XP}
N 1000 610 1000 650 {lab=XP}
N 1000 610 1100 610 {lab=XP}
N 1100 610 1100 680 {lab=XP}
N 1040 680 1100 680 {lab=XP}
N 1100 680 1210 680 {lab=XP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 680 0 1 {name=MDXP
body=VSS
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
N 1000 710 1000 800 {lab=VSS}
T {carries the rectified
difference only} 920 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1230 680 0 0 {name=MK1P[3:0]
body=VSS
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
N 1250 710 1250 800 {lab=VSS}
T {four times the
rectified current} 1390 690 0 0 0.2 0.2 {}
N 1250 130 1250 500 {lab=PPP}
N 1250 500 1250 650 {lab=PPP}
N 1250 500 1500 500 {lab=PPP}
N 1500 130 1500 500 {lab=PPP}
N 1500 500 1750 500 {lab=PPP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1230 100 0 0 {name=MR1P[3:0]
body=VDD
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
N 1250 0 1250 70 {lab=VDD}
N 1170 100 1210 100 {lab=ISRE}
C {lab_pin.sym} 1170 100 0 0 {name=l117 sig_type=std_logic lab=ISRE}
T {10 uA against MK1P, drives
PPP up when the input falls;
sets the threshold with the
pair ratio; a fifth unit put
the pull threshold 13 mV over
its top at ss_hot} 1270 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 100 0 0 {name=MCPP
body=VDD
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
N 1500 0 1500 70 {lab=VDD}
N 1420 100 1460 100 {lab=HP}
C {lab_pin.sym} 1420 100 0 0 {name=l119 sig_type=std_logic lab=HP}
T {holds PPP at VDD
in p1 against the
output reset} 1520 200 0 0 0.2 0.2 {}
N 1750 130 1750 400 {lab=PPP}
N 1750 400 1750 500 {lab=PPP}
N 1750 400 1850 400 {lab=PPP}
N 1850 100 1850 400 {lab=PPP}
N 1790 100 1850 100 {lab=PPP}
N 1850 100 2010 100 {lab=PPP}
N 1850 400 2270 400 {lab=PPP}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1770 100 0 1 {name=MDPP
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1750 0 1750 70 {lab=VDD}
T {hvt at minimum L:
PPP stays small,
and the eight copies
leak 1.4 nA at
ff, 125 C} 1870 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2030 100 0 0 {name=MPUSHP[4:0]
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2050 30 2050 70 {lab=VDDX}
N 2050 30 2100 30 {lab=VDDX}
C {lab_pin.sym} 2100 30 0 1 {name=l122 sig_type=std_logic lab=VDDX}
N 2050 130 2050 180 {lab=OUTP}
N 2050 180 2100 180 {lab=OUTP}
C {lab_pin.sym} 2100 180 0 1 {name=l124 sig_type=std_logic lab=OUTP}
T {five units of MDPP,
0.32 mA at tt with the pull;
five, so the second OTA's
ss_hot step settles; small W
keeps the gate coupling
low; well on VDD, so VDDX
carries channel current
only} 2065 220 0 0 0.2 0.2 {}
N 2270 100 2270 400 {lab=PPP}
N 2270 100 2310 100 {lab=PPP}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2330 100 0 0 {name=MK3P[1:0]
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2350 30 2350 70 {lab=VDD}
N 2350 30 2400 30 {lab=VDD}
C {lab_pin.sym} 2400 30 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {twice the push diode current, so
the second dead zone costs little
threshold} 2370 200 0 0 0.2 0.2 {}
N 2350 130 2350 500 {lab=NNP}
N 2350 500 2350 650 {lab=NNP}
N 2350 500 2600 500 {lab=NNP}
N 2600 500 2600 650 {lab=NNP}
N 2600 500 2850 500 {lab=NNP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2330 680 0 0 {name=MR2P[1:0]
body=VSS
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
N 2270 680 2310 680 {lab=VR}
C {lab_pin.sym} 2270 680 0 0 {name=l127 sig_type=std_logic lab=VR}
N 2350 710 2350 800 {lab=VSS}
T {5 uA against MK3P, drives NNP
down on release; more raises the
pull threshold at ss_hot} 2180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 680 0 0 {name=MCNP
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
N 2520 680 2560 680 {lab=HN}
C {lab_pin.sym} 2520 680 0 0 {name=l129 sig_type=std_logic lab=HN}
N 2600 710 2600 800 {lab=VSS}
T {holds NNP at VSS in p1
against the output reset} 2480 550 0 0 0.2 0.2 {}
N 2850 500 2850 600 {lab=NNP}
N 2850 600 2850 650 {lab=NNP}
N 2850 600 2950 600 {lab=NNP}
N 2950 600 2950 680 {lab=NNP}
N 2890 680 2950 680 {lab=NNP}
N 2950 680 3110 680 {lab=NNP}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2870 680 0 1 {name=MDNP
body=VSS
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
N 2850 710 2850 800 {lab=VSS}
T {one unit, so NNP stays small} 2720 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3130 680 0 0 {name=MPULLP[2:0]
body=VSS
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
N 3150 600 3150 650 {lab=OUTN}
N 3150 600 3200 600 {lab=OUTN}
C {lab_pin.sym} 3200 600 0 1 {name=l133 sig_type=std_logic lab=OUTN}
N 3150 710 3150 760 {lab=VSSX}
N 3150 760 3200 760 {lab=VSSX}
C {lab_pin.sym} 3200 760 0 1 {name=l134 sig_type=std_logic lab=VSSX}
T {three units of MDNP,
the pull's share of the
0.32 mA peak at tt;
small W keeps the gate
coupling low} 3290 640 0 0 0.2 0.2 {}
C {lab_wire.sym} 350 160 0 0 {name=l135 sig_type=std_logic lab=TSP}
C {lab_wire.sym} 275 300 0 0 {name=l136 sig_type=std_logic lab=TP}
C {lab_wire.sym} 200 500 0 0 {name=l137 sig_type=std_logic lab=DWP}
C {lab_wire.sym} 620 560 0 0 {name=l138 sig_type=std_logic lab=XP}
C {lab_wire.sym} 1380 500 0 0 {name=l139 sig_type=std_logic lab=PPP}
C {lab_wire.sym} 2470 500 0 0 {name=l140 sig_type=std_logic lab=NNP}
T {N side: the same devices for INN - INP, pushing OUTN and pulling OUTP} 100 1140 0 0 0.4 0.4 {}
C {lab_pin.sym} 280 1400 0 0 {name=l201 sig_type=std_logic lab=VDD}
N 280 1400 350 1400 {lab=VDD}
N 350 1400 1250 1400 {lab=VDD}
N 1250 1400 1500 1400 {lab=VDD}
N 1500 1400 1750 1400 {lab=VDD}
C {lab_pin.sym} 140 2200 0 0 {name=l202 sig_type=std_logic lab=VSS}
N 140 2200 200 2200 {lab=VSS}
N 200 2200 500 2200 {lab=VSS}
N 500 2200 750 2200 {lab=VSS}
N 750 2200 1000 2200 {lab=VSS}
N 1000 2200 1250 2200 {lab=VSS}
N 1250 2200 2350 2200 {lab=VSS}
N 2350 2200 2600 2200 {lab=VSS}
N 2600 2200 2850 2200 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 330 1500 0 0 {name=MTAILN[7:0]
body=VDD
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
N 350 1400 350 1470 {lab=VDD}
N 270 1500 310 1500 {lab=ISRE}
C {lab_pin.sym} 270 1500 0 0 {name=l203 sig_type=std_logic lab=ISRE}
N 350 1530 350 1590 {lab=TSN}
C {sky130_fd_pr/pfet3_01v8.sym} 330 1620 0 0 {name=MENN
body=VDD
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
N 270 1620 310 1620 {lab=ENB}
C {lab_pin.sym} 270 1620 0 0 {name=l205 sig_type=std_logic lab=ENB}
N 350 1650 350 1700 {lab=TN}
N 200 1700 350 1700 {lab=TN}
N 350 1700 500 1700 {lab=TN}
N 200 1700 200 1750 {lab=TN}
N 500 1700 500 1750 {lab=TN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 1780 0 0 {name=MAN
body=TN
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
N 120 1780 160 1780 {lab=INN}
C {lab_pin.sym} 120 1780 0 0 {name=l207 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 520 1780 0 1 {name=MBN
body=TN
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
N 540 1780 580 1780 {lab=INP}
C {lab_pin.sym} 580 1780 0 1 {name=l209 sig_type=std_logic lab=INP}
N 200 1810 200 2000 {lab=DWN}
N 200 2000 300 2000 {lab=DWN}
N 200 2000 200 2050 {lab=DWN}
N 300 2000 300 2080 {lab=DWN}
N 240 2080 300 2080 {lab=DWN}
N 300 2080 460 2080 {lab=DWN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 2080 0 1 {name=MDWN
body=VSS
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
N 200 2110 200 2200 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 2080 0 0 {name=MMWN
body=VSS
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
N 500 2110 500 2200 {lab=VSS}
N 500 1810 500 1960 {lab=XN}
N 500 1960 500 2050 {lab=XN}
N 500 1960 750 1960 {lab=XN}
N 750 1960 750 2050 {lab=XN}
N 750 1960 1000 1960 {lab=XN}
C {sky130_fd_pr/nfet3_01v8.sym} 770 2080 0 1 {name=MHXN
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
model=nfet_01v8
spiceprefix=X
}
N 790 2080 830 2080 {lab=ENB}
C {lab_pin.sym} 830 2080 0 1 {name=l213 sig_type=std_logic lab=ENB}
N 750 2110 750 2200 {lab=VSS}
N 1000 1960 1000 2010 {lab=XN}
N 1000 2010 1000 2050 {lab=XN}
N 1000 2010 1100 2010 {lab=XN}
N 1100 2010 1100 2080 {lab=XN}
N 1040 2080 1100 2080 {lab=XN}
N 1100 2080 1210 2080 {lab=XN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1020 2080 0 1 {name=MDXN
body=VSS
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
N 1000 2110 1000 2200 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1230 2080 0 0 {name=MK1N[3:0]
body=VSS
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
N 1250 2110 1250 2200 {lab=VSS}
N 1250 1530 1250 1900 {lab=PPN}
N 1250 1900 1250 2050 {lab=PPN}
N 1250 1900 1500 1900 {lab=PPN}
N 1500 1530 1500 1900 {lab=PPN}
N 1500 1900 1750 1900 {lab=PPN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1230 1500 0 0 {name=MR1N[3:0]
body=VDD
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
N 1250 1400 1250 1470 {lab=VDD}
N 1170 1500 1210 1500 {lab=ISRE}
C {lab_pin.sym} 1170 1500 0 0 {name=l217 sig_type=std_logic lab=ISRE}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 1500 0 0 {name=MCPN
body=VDD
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
N 1500 1400 1500 1470 {lab=VDD}
N 1420 1500 1460 1500 {lab=HP}
C {lab_pin.sym} 1420 1500 0 0 {name=l219 sig_type=std_logic lab=HP}
N 1750 1530 1750 1800 {lab=PPN}
N 1750 1800 1750 1900 {lab=PPN}
N 1750 1800 1850 1800 {lab=PPN}
N 1850 1500 1850 1800 {lab=PPN}
N 1790 1500 1850 1500 {lab=PPN}
N 1850 1500 2010 1500 {lab=PPN}
N 1850 1800 2270 1800 {lab=PPN}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1770 1500 0 1 {name=MDPN
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1750 1400 1750 1470 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2030 1500 0 0 {name=MPUSHN[4:0]
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2050 1430 2050 1470 {lab=VDDX}
N 2050 1430 2100 1430 {lab=VDDX}
C {lab_pin.sym} 2100 1430 0 1 {name=l222 sig_type=std_logic lab=VDDX}
N 2050 1530 2050 1580 {lab=OUTN}
N 2050 1580 2100 1580 {lab=OUTN}
C {lab_pin.sym} 2100 1580 0 1 {name=l224 sig_type=std_logic lab=OUTN}
N 2270 1500 2270 1800 {lab=PPN}
N 2270 1500 2310 1500 {lab=PPN}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2330 1500 0 0 {name=MK3N[1:0]
body=VDD
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2350 1430 2350 1470 {lab=VDD}
N 2350 1430 2400 1430 {lab=VDD}
C {lab_pin.sym} 2400 1430 0 1 {name=l225 sig_type=std_logic lab=VDD}
N 2350 1530 2350 1900 {lab=NNN}
N 2350 1900 2350 2050 {lab=NNN}
N 2350 1900 2600 1900 {lab=NNN}
N 2600 1900 2600 2050 {lab=NNN}
N 2600 1900 2850 1900 {lab=NNN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2330 2080 0 0 {name=MR2N[1:0]
body=VSS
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
N 2270 2080 2310 2080 {lab=VR}
C {lab_pin.sym} 2270 2080 0 0 {name=l227 sig_type=std_logic lab=VR}
N 2350 2110 2350 2200 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 2080 0 0 {name=MCNN
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
N 2520 2080 2560 2080 {lab=HN}
C {lab_pin.sym} 2520 2080 0 0 {name=l229 sig_type=std_logic lab=HN}
N 2600 2110 2600 2200 {lab=VSS}
N 2850 1900 2850 2000 {lab=NNN}
N 2850 2000 2850 2050 {lab=NNN}
N 2850 2000 2950 2000 {lab=NNN}
N 2950 2000 2950 2080 {lab=NNN}
N 2890 2080 2950 2080 {lab=NNN}
N 2950 2080 3110 2080 {lab=NNN}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2870 2080 0 1 {name=MDNN
body=VSS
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
N 2850 2110 2850 2200 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3130 2080 0 0 {name=MPULLN[2:0]
body=VSS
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
N 3150 2000 3150 2050 {lab=OUTP}
N 3150 2000 3200 2000 {lab=OUTP}
C {lab_pin.sym} 3200 2000 0 1 {name=l233 sig_type=std_logic lab=OUTP}
N 3150 2110 3150 2160 {lab=VSSX}
N 3150 2160 3200 2160 {lab=VSSX}
C {lab_pin.sym} 3200 2160 0 1 {name=l234 sig_type=std_logic lab=VSSX}
C {lab_wire.sym} 350 1560 0 0 {name=l235 sig_type=std_logic lab=TSN}
C {lab_wire.sym} 275 1700 0 0 {name=l236 sig_type=std_logic lab=TN}
C {lab_wire.sym} 200 1900 0 0 {name=l237 sig_type=std_logic lab=DWN}
C {lab_wire.sym} 620 1960 0 0 {name=l238 sig_type=std_logic lab=XN}
C {lab_wire.sym} 1380 1900 0 0 {name=l239 sig_type=std_logic lab=PPN}
C {lab_wire.sym} 2470 1900 0 0 {name=l240 sig_type=std_logic lab=NNN}
