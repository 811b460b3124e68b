v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W=24, 6 fingers: with the PMOS, at most 524 ohm over 0.21 to 1.41 V at ss_cold (schematic)} 40 -120 0 0 0.2 0.2 {}
T {at most 166 ohm at tt, 1.8 V, 27 C (schematic)} 40 -95 0 0 0.2 0.2 {}
T {off, each side loads 24 fF at tt, and EN and ENB 33 and 126 fF when on (schematic)} 40 -70 0 0 0.2 0.2 {}
T {W=48, 8 fingers: the PMOS carries mid-supply at ss_cold, where the NMOS is nearly off} 40 130 0 0 0.2 0.2 {}
T {L=0.35 is the pfet_01v8_lvt minimum} 40 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=24
nf=6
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2
L=0.35
W=48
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
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 20 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
