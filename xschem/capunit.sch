v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {11.03 x 11.03 um: 250 fF at tt (schematic)} 40 -70 0 0 0.2 0.2 {}
T {c0 is the top plate, kept on the summing node} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=BOT}
