v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VDD dir=inout}
L 7 130 -70 150 -70 {}
T {VDD} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VSS dir=inout}
L 7 130 -50 150 -50 {}
T {VSS} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=IREF dir=in}
L 4 -150 -70 -130 -70 {}
T {IREF} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=TRIM3 dir=in}
L 4 -150 -50 -130 -50 {}
T {TRIM3} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=TRIM2 dir=in}
L 4 -150 -30 -130 -30 {}
T {TRIM2} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=TRIM1 dir=in}
L 4 -150 -10 -130 -10 {}
T {TRIM1} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=TRIM0 dir=in}
L 4 -150 10 -130 10 {}
T {TRIM0} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VBP dir=out}
L 4 130 -30 150 -30 {}
T {VBP} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VBPC dir=out}
L 4 130 -10 150 -10 {}
T {VBPC} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=VBN dir=out}
L 4 130 10 150 10 {}
T {VBN} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=VBB dir=out}
L 4 130 30 150 30 {}
T {VBB} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=VBCM dir=out}
L 4 130 50 150 50 {}
T {VBCM} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=ISRE dir=inout}
L 7 130 70 150 70 {}
T {ISRE} 125 66 0 1 0.2 0.2 {}
