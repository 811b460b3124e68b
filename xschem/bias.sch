v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed reference mirror, replicas and cascode biases} -2000 -1300 0 0 0.6 0.6 {}
T {Currents at tt with IREF = 10 uA. The legs mirror IREF (24 + code)/30 into the PMOS replica, so code 6
gives 10 uA, and every other current of the stage is a copy of it. Each replica matches the OTA device
that it stands for in finger width and drain voltage.} -2000 -1240 0 0 0.3 0.3 {}
C {iopin.sym} -2500 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2500 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2500 -720 0 0 {name=p3 lab=IREF}
C {ipin.sym} -2500 -680 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -2500 -640 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -2500 -600 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -2500 -560 0 0 {name=p7 lab=TRIM0}
C {opin.sym} -2500 -520 0 0 {name=p8 lab=VBP}
C {opin.sym} -2500 -480 0 0 {name=p9 lab=VBPC}
C {opin.sym} -2500 -440 0 0 {name=p10 lab=VBN}
C {opin.sym} -2500 -400 0 0 {name=p11 lab=VBB}
C {opin.sym} -2500 -360 0 0 {name=p12 lab=VBCM}
C {iopin.sym} -2500 -320 0 0 {name=p13 lab=ISRE}
N -2000 -900 2300 -900 {lab=VDD}
C {lab_pin.sym} -2000 -900 0 0 {name=l1 lab=VDD}
N -2000 500 2300 500 {lab=VSS}
C {lab_pin.sym} -2000 500 0 0 {name=l2 lab=VSS}

T {Reference} -2080 -80 0 0 0.4 0.4 {}
N -1900 -300 -1900 70 {lab=IREF}
C {lab_pin.sym} -1900 -300 0 0 {name=l3 lab=IREF}
C {sky130_fd_pr/nfet3_01v8.sym} -1920 100 0 0 {name=MCR
body=VSS
L=0.5
W=30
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
T {cascode diode, 1 um a unit.
IREF is the gate of
every leg's cascode} -1800 50 0 0 0.2 0.2 {}
N -1940 100 -1940 40 {lab=IREF}
N -1940 40 -1900 40 {lab=IREF}
N -1900 130 -1900 220 {lab=SR}
C {lab_wire.sym} -1900 175 0 0 {name=l4 lab=SR}
C {sky130_fd_pr/nfet3_01v8.sym} -1920 250 0 0 {name=MSR
body=VSS
L=0.15
W=30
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
T {always on, so the diode
sees the drop of a
trim switch} -1800 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -1940 250 0 0 {name=l5 lab=VDD}
N -1900 280 -1900 370 {lab=VGN}
C {lab_wire.sym} -1900 310 0 0 {name=l6 lab=VGN}
C {sky130_fd_pr/nfet3_01v8.sym} -1920 400 0 0 {name=MAR[29:0]
body=VSS
L=2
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
T {reference diode, 30
units, long for matching} -1800 390 0 0 0.2 0.2 {}
N -1940 400 -1940 340 {lab=VGN}
N -1940 340 -1900 340 {lab=VGN}
N -1900 430 -1900 500 {lab=VSS}

T {Fixed} -1480 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1520 100 0 0 {name=MCF
body=VSS
L=0.5
W=24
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
T {cascode at the reference
cascode's density} -1400 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 100 0 0 {name=l7 lab=IREF}
N -1500 130 -1500 220 {lab=SF}
C {lab_wire.sym} -1500 175 0 0 {name=l8 lab=SF}
C {sky130_fd_pr/nfet3_01v8.sym} -1520 250 2 1 {name=MSF
body=VSS
L=0.15
W=24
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
T {always on, 1 um a unit
like the trim switches} -1400 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 250 0 0 {name=l9 lab=VDD}
N -1500 280 -1500 370 {lab=AF}
C {lab_wire.sym} -1500 325 0 0 {name=l10 lab=AF}
C {sky130_fd_pr/nfet3_01v8.sym} -1520 400 0 0 {name=MAF[23:0]
body=VSS
L=2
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
T {24 units} -1400 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 400 0 0 {name=l11 lab=VGN}
N -1500 430 -1500 500 {lab=VSS}

T {TRIM3} -1130 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1170 100 0 0 {name=MC3
body=VSS
L=0.5
W=8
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
T {as MCF} -1050 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -1190 100 0 0 {name=l12 lab=IREF}
N -1150 130 -1150 220 {lab=S3}
C {lab_wire.sym} -1150 175 0 0 {name=l13 lab=S3}
C {sky130_fd_pr/nfet3_01v8.sym} -1170 250 2 1 {name=MS3
body=VSS
L=0.15
W=8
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
T {switch below the
cascode, 1 um a unit} -1050 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -1190 250 0 0 {name=l14 lab=TRIM3}
N -1150 280 -1150 370 {lab=A3}
C {lab_wire.sym} -1150 325 0 0 {name=l15 lab=A3}
C {sky130_fd_pr/nfet3_01v8.sym} -1170 400 0 0 {name=MA3[7:0]
body=VSS
L=2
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
T {MSB, 8 units} -1050 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -1190 400 0 0 {name=l16 lab=VGN}
N -1150 430 -1150 500 {lab=VSS}

T {TRIM2} -830 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -870 100 0 0 {name=MC2
body=VSS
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
model=nfet_01v8
spiceprefix=X
}
T {as MCF} -750 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -890 100 0 0 {name=l17 lab=IREF}
N -850 130 -850 220 {lab=S2}
C {lab_wire.sym} -850 175 0 0 {name=l18 lab=S2}
C {sky130_fd_pr/nfet3_01v8.sym} -870 250 2 1 {name=MS2
body=VSS
L=0.15
W=4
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
T {as MS3} -750 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -890 250 0 0 {name=l19 lab=TRIM2}
N -850 280 -850 370 {lab=A2}
C {lab_wire.sym} -850 325 0 0 {name=l20 lab=A2}
C {sky130_fd_pr/nfet3_01v8.sym} -870 400 0 0 {name=MA2[3:0]
body=VSS
L=2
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
T {4 units} -750 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -890 400 0 0 {name=l21 lab=VGN}
N -850 430 -850 500 {lab=VSS}

T {TRIM1} -530 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -570 100 0 0 {name=MC1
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
T {as MCF} -450 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -590 100 0 0 {name=l22 lab=IREF}
N -550 130 -550 220 {lab=S1}
C {lab_wire.sym} -550 175 0 0 {name=l23 lab=S1}
C {sky130_fd_pr/nfet3_01v8.sym} -570 250 2 1 {name=MS1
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
T {as MS3} -450 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -590 250 0 0 {name=l24 lab=TRIM1}
N -550 280 -550 370 {lab=A1}
C {lab_wire.sym} -550 325 0 0 {name=l25 lab=A1}
C {sky130_fd_pr/nfet3_01v8.sym} -570 400 0 0 {name=MA1[1:0]
body=VSS
L=2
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
T {2 units} -450 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -590 400 0 0 {name=l26 lab=VGN}
N -550 430 -550 500 {lab=VSS}

T {TRIM0} -230 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} -270 100 0 0 {name=MC0
body=VSS
L=0.5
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
T {as MCF} -150 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 100 0 0 {name=l27 lab=IREF}
N -250 130 -250 220 {lab=S0}
C {lab_wire.sym} -250 175 0 0 {name=l28 lab=S0}
C {sky130_fd_pr/nfet3_01v8.sym} -270 250 2 1 {name=MS0
body=VSS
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
T {as MS3} -150 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 250 0 0 {name=l29 lab=TRIM0}
N -250 280 -250 370 {lab=A0}
C {lab_wire.sym} -250 325 0 0 {name=l30 lab=A0}
C {sky130_fd_pr/nfet3_01v8.sym} -270 400 0 0 {name=MA0[0:0]
body=VSS
L=2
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
T {LSB, 1 unit} -150 390 0 0 0.2 0.2 {}
C {lab_pin.sym} -290 400 0 0 {name=l31 lab=VGN}
N -250 430 -250 500 {lab=VSS}

T {VBP replica} -1600 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1520 -800 0 0 {name=MP1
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
T {replica of the OTA's PMOS unit
at 10 uA, with its six fingers,
because the kit bins its models
by finger width} -1400 -860 0 0 0.2 0.2 {}
N -1500 -900 -1500 -830 {lab=VDD}
C {lab_pin.sym} -1540 -800 0 0 {name=l32 lab=VBP}
N -1500 -770 -1500 -710 {lab=XP}
C {lab_wire.sym} -1500 -740 0 0 {name=l33 lab=XP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1520 -680 0 0 {name=MP2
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
T {replica of the load
cascode, same density} -1400 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 -680 0 0 {name=l34 lab=VBPC}
N -1500 -650 -1500 70 {lab=VBP}
N -1500 -200 -100 -200 {lab=VBP}
C {lab_pin.sym} -100 -200 0 1 {name=l35 lab=VBP}
N -1150 -200 -1150 70 {lab=VBP}
N -850 -200 -850 70 {lab=VBP}
N -550 -200 -550 70 {lab=VBP}
N -250 -200 -250 70 {lab=VBP}

T {VBPC} 100 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 130 -800 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {triode. Its drop leaves
0.2 V across the loads
at tt} 250 -860 0 0 0.2 0.2 {}
N 150 -900 150 -830 {lab=VDD}
C {lab_pin.sym} 110 -800 0 0 {name=l36 lab=VBPC}
N 150 -770 150 -710 {lab=YP}
C {lab_wire.sym} 150 -740 0 0 {name=l37 lab=YP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 130 -680 0 0 {name=MP4
body=VDD
L=1
W=5.333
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
T {diode at the cascode
current density, 2.7 uA} 250 -700 0 0 0.2 0.2 {}
N 110 -680 110 -620 {lab=VBPC}
N 110 -620 150 -620 {lab=VBPC}
N 150 -650 150 70 {lab=VBPC}
C {lab_pin.sym} 150 -300 0 1 {name=l38 lab=VBPC}

T {Cascode leg} 170 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet3_01v8.sym} 130 100 0 0 {name=MC5
body=VSS
L=0.5
W=8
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
T {as MCF} 250 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 110 100 0 0 {name=l39 lab=IREF}
N 150 130 150 220 {lab=S5}
C {lab_wire.sym} 150 175 0 0 {name=l40 lab=S5}
C {sky130_fd_pr/nfet3_01v8.sym} 130 250 2 1 {name=MS5
body=VSS
L=0.15
W=8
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
T {as MSF} 250 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 110 250 0 0 {name=l41 lab=VDD}
N 150 280 150 370 {lab=A5}
C {lab_wire.sym} 150 325 0 0 {name=l42 lab=A5}
C {sky130_fd_pr/nfet3_01v8.sym} 130 400 0 0 {name=MA5[7:0]
body=VSS
L=2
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
T {8 units, 2.7 uA} 250 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 110 400 0 0 {name=l43 lab=VGN}
N 150 430 150 500 {lab=VSS}

T {VBN} 500 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 530 -800 0 0 {name=MP5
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
T {10 uA copy} 650 -860 0 0 0.2 0.2 {}
N 550 -900 550 -830 {lab=VDD}
C {lab_pin.sym} 510 -800 0 0 {name=l44 lab=VBP}
N 550 -770 550 -710 {lab=XQ5}
C {lab_wire.sym} 550 -740 0 0 {name=l45 lab=XQ5}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 530 -680 0 0 {name=MP5C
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
T {cascode at the load
cascode's density, so
the copy sees the
replica's Vds} 650 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 -680 0 0 {name=l46 lab=VBPC}
N 550 -650 550 220 {lab=VBN}
C {lab_pin.sym} 550 -300 0 1 {name=l47 lab=VBN}
C {sky130_fd_pr/nfet3_01v8.sym} 530 250 0 0 {name=MN1
body=VSS
L=0.3
W=2.5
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
T {NMOS cascode replica} 650 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 250 0 0 {name=l48 lab=VBNC}
N 550 280 550 370 {lab=YN1}
C {lab_wire.sym} 550 325 0 0 {name=l49 lab=YN1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 530 400 0 0 {name=MN2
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
T {replica of the OTA's
folding-sink unit
at 10 uA} 650 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 400 0 0 {name=l50 lab=VBN}
N 550 430 550 500 {lab=VSS}

T {VBNC} 900 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 930 -800 0 0 {name=MP7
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
T {2.5 uA copy} 1050 -860 0 0 0.2 0.2 {}
N 950 -900 950 -830 {lab=VDD}
C {lab_pin.sym} 910 -800 0 0 {name=l51 lab=VBP}
N 950 -770 950 -710 {lab=XQ7}
C {lab_wire.sym} 950 -740 0 0 {name=l52 lab=XQ7}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 930 -680 0 0 {name=MP7C
body=VDD
L=1
W=5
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
T {cascode at the
same density} 1050 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 910 -680 0 0 {name=l53 lab=VBPC}
N 950 -650 950 220 {lab=VBNC}
C {lab_pin.sym} 950 -300 0 1 {name=l54 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 930 250 0 0 {name=MN3
body=VSS
L=0.3
W=0.625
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
T {diode at the cascode
current density} 1050 200 0 0 0.2 0.2 {}
N 910 250 910 190 {lab=VBNC}
N 910 190 950 190 {lab=VBNC}
N 950 280 950 370 {lab=YN2}
C {lab_wire.sym} 950 325 0 0 {name=l55 lab=YN2}
C {sky130_fd_pr/nfet3_01v8.sym} 930 400 0 0 {name=MN4
body=VSS
L=3
W=0.85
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
T {triode. Its drop puts
the sink replica near
the folding node's
0.12 to 0.19 V} 1050 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 910 400 0 0 {name=l56 lab=VBNC}
N 950 430 950 500 {lab=VSS}

T {VBB} 1300 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1330 -800 0 0 {name=MP10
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
T {10 uA copy for the
bleed replica} 1450 -860 0 0 0.2 0.2 {}
N 1350 -900 1350 -830 {lab=VDD}
C {lab_pin.sym} 1310 -800 0 0 {name=l57 lab=VBP}
N 1350 -770 1350 -710 {lab=XQ10}
C {lab_wire.sym} 1350 -740 0 0 {name=l58 lab=XQ10}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1330 -680 0 0 {name=MP10C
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
T {as MP5C} 1450 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1310 -680 0 0 {name=l59 lab=VBPC}
N 1350 -650 1350 370 {lab=VBB}
C {lab_pin.sym} 1350 -300 0 1 {name=l60 lab=VBB}
C {sky130_fd_pr/nfet3_01v8.sym} 1330 400 0 0 {name=MN10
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
T {replica of the OTA's
bleed unit at 10 uA} 1450 390 0 0 0.2 0.2 {}
N 1310 400 1310 340 {lab=VBB}
N 1310 340 1350 340 {lab=VBB}
N 1350 430 1350 500 {lab=VSS}

T {VBCM} 1700 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1730 -800 0 0 {name=MP9
body=VDD
L=0.5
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
T {replica of the OTA's CMFB
tail unit. VBCM is its
gate at 10 uA} 1850 -860 0 0 0.2 0.2 {}
N 1750 -900 1750 -830 {lab=VDD}
C {lab_pin.sym} 1710 -800 0 0 {name=l61 lab=VBCM}
N 1750 -770 1750 -710 {lab=XQ9}
C {lab_wire.sym} 1750 -740 0 0 {name=l62 lab=XQ9}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1730 -680 0 0 {name=MP9C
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {cascode. Its drop sets
the unit's Vds near
the tail's} 1850 -700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1710 -680 0 0 {name=l63 lab=VBPC}
N 1750 -650 1750 220 {lab=VBCM}
C {lab_pin.sym} 1750 -300 0 1 {name=l64 lab=VBCM}
C {sky130_fd_pr/nfet3_01v8.sym} 1730 250 0 0 {name=MN5
body=VSS
L=0.3
W=2.5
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
T {as MN1} 1850 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1710 250 0 0 {name=l65 lab=VBNC}
N 1750 280 1750 370 {lab=YN3}
C {lab_wire.sym} 1750 325 0 0 {name=l66 lab=YN3}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1730 400 0 0 {name=MN6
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
T {sink unit, 10 uA out
of the tail replica} 1850 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1710 400 0 0 {name=l67 lab=VBN}
N 1750 430 1750 500 {lab=VSS}

T {ISRE} 2100 -1000 0 0 0.4 0.4 {}
N 2150 -300 2150 220 {lab=ISRE}
C {lab_pin.sym} 2150 -300 0 1 {name=l68 lab=ISRE}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 250 0 0 {name=MN7
body=VSS
L=0.3
W=2.5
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
T {as MN1} 2250 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2110 250 0 0 {name=l69 lab=VBNC}
N 2150 280 2150 370 {lab=YN4}
C {lab_wire.sym} 2150 325 0 0 {name=l70 lab=YN4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2130 400 0 0 {name=MN8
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
T {enhancer bias sink,
one sink unit, 10 uA} 2250 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 2110 400 0 0 {name=l71 lab=VBN}
N 2150 430 2150 500 {lab=VSS}
