v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDD dir=inout}
L 7 130 -70 150 -70 {}
T {VDD} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSS dir=inout}
L 7 130 -50 150 -50 {}
T {VSS} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=P1 dir=in}
L 4 -150 -70 -130 -70 {}
T {P1} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=P1D dir=in}
L 4 -150 -50 -130 -50 {}
T {P1D} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=P2 dir=in}
L 4 -150 -30 -130 -30 {}
T {P2} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=C1 dir=out}
L 4 130 -30 150 -30 {}
T {C1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=C1B dir=out}
L 4 130 -10 150 -10 {}
T {C1B} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=C1D dir=out}
L 4 130 10 150 10 {}
T {C1D} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=C1DB dir=out}
L 4 130 30 150 30 {}
T {C1DB} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=C2 dir=out}
L 4 130 50 150 50 {}
T {C2} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=C2B dir=out}
L 4 130 70 150 70 {}
T {C2B} 125 66 0 1 0.2 0.2 {}
