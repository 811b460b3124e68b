v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMC}
T {150 fF sense} 60 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CSN model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=CMC}
T {150 fF sense} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CRP model=cap_mim_m3_1 W=5.97 L=5.97 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l5 lab=RPT}
C {lab_pin.sym} 1400 30 0 0 {name=l6 lab=RPB}
T {75 fF refresh, half the sense} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CRN model=cap_mim_m3_1 W=5.97 L=5.97 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l7 lab=RNT}
C {lab_pin.sym} 2100 30 0 0 {name=l8 lab=RNB}
T {75 fF refresh} 2160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1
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
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=RPT}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=C1}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VCMO}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
T {p1: refresh capacitors sample VCMO against VBCM} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MP1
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
C {lab_pin.sym} 720 330 0 0 {name=l13 lab=RPT}
C {lab_pin.sym} 680 300 0 0 {name=l14 lab=C1B}
C {lab_pin.sym} 720 270 0 0 {name=l15 lab=VCMO}
C {lab_pin.sym} 720 300 0 0 {name=l16 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MN2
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
C {lab_pin.sym} 1420 270 0 0 {name=l17 lab=RPB}
C {lab_pin.sym} 1380 300 0 0 {name=l18 lab=C1}
C {lab_pin.sym} 1420 330 0 0 {name=l19 lab=VBCM}
C {lab_pin.sym} 1420 300 0 0 {name=l20 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MP2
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
C {lab_pin.sym} 2120 330 0 0 {name=l21 lab=RPB}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=C1B}
C {lab_pin.sym} 2120 270 0 0 {name=l23 lab=VBCM}
C {lab_pin.sym} 2120 300 0 0 {name=l24 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN3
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
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=RNT}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=C1}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=VCMO}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MP3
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
C {lab_pin.sym} 720 630 0 0 {name=l29 lab=RNT}
C {lab_pin.sym} 680 600 0 0 {name=l30 lab=C1B}
C {lab_pin.sym} 720 570 0 0 {name=l31 lab=VCMO}
C {lab_pin.sym} 720 600 0 0 {name=l32 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 760 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MN4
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
C {lab_pin.sym} 1420 570 0 0 {name=l33 lab=RNB}
C {lab_pin.sym} 1380 600 0 0 {name=l34 lab=C1}
C {lab_pin.sym} 1420 630 0 0 {name=l35 lab=VBCM}
C {lab_pin.sym} 1420 600 0 0 {name=l36 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 1460 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MP4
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
C {lab_pin.sym} 2120 630 0 0 {name=l37 lab=RNB}
C {lab_pin.sym} 2080 600 0 0 {name=l38 lab=C1B}
C {lab_pin.sym} 2120 570 0 0 {name=l39 lab=VBCM}
C {lab_pin.sym} 2120 600 0 0 {name=l40 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 2160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN5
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
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=RPT}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=C2}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VSS}
T {p2: refresh capacitors across the sense capacitors} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MP5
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
C {lab_pin.sym} 720 930 0 0 {name=l45 lab=RPT}
C {lab_pin.sym} 680 900 0 0 {name=l46 lab=C2B}
C {lab_pin.sym} 720 870 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 720 900 0 0 {name=l48 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MN6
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
C {lab_pin.sym} 1420 870 0 0 {name=l49 lab=RPB}
C {lab_pin.sym} 1380 900 0 0 {name=l50 lab=C2}
C {lab_pin.sym} 1420 930 0 0 {name=l51 lab=CMC}
C {lab_pin.sym} 1420 900 0 0 {name=l52 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 1460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=MP6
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
C {lab_pin.sym} 2120 930 0 0 {name=l53 lab=RPB}
C {lab_pin.sym} 2080 900 0 0 {name=l54 lab=C2B}
C {lab_pin.sym} 2120 870 0 0 {name=l55 lab=CMC}
C {lab_pin.sym} 2120 900 0 0 {name=l56 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 2160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN7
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
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=RNT}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=C2}
C {lab_pin.sym} 20 1230 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 20 1200 0 0 {name=l60 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 60 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MP7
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
C {lab_pin.sym} 720 1230 0 0 {name=l61 lab=RNT}
C {lab_pin.sym} 680 1200 0 0 {name=l62 lab=C2B}
C {lab_pin.sym} 720 1170 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 720 1200 0 0 {name=l64 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 760 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MN8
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
C {lab_pin.sym} 1420 1170 0 0 {name=l65 lab=RNB}
C {lab_pin.sym} 1380 1200 0 0 {name=l66 lab=C2}
C {lab_pin.sym} 1420 1230 0 0 {name=l67 lab=CMC}
C {lab_pin.sym} 1420 1200 0 0 {name=l68 lab=VSS}
T {minimum size: the caps are 75 and 150 fF} 1460 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MP8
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
C {lab_pin.sym} 2120 1230 0 0 {name=l69 lab=RNB}
C {lab_pin.sym} 2080 1200 0 0 {name=l70 lab=C2B}
C {lab_pin.sym} 2120 1170 0 0 {name=l71 lab=CMC}
C {lab_pin.sym} 2120 1200 0 0 {name=l72 lab=VDD}
T {lvt minimum size: passes mid-supply and the PMOS level of VBCM, and injects little charge onto CMC} 2160 1130 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=CMC}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VCMO}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VBCM}
C {ipin.sym} -400 80 0 0 {name=p8 lab=C1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=C1B}
C {ipin.sym} -400 160 0 0 {name=p10 lab=C2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=C2B}
T {Generated by xschem/gen/cmfb_gen.tcl from its device table; edit that script, not this file.} -400 -330 0 0 0.25 0.25 {}
