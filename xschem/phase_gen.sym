v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 -80 170 80 170 {}
L 4 -80 -170 -80 170 {}
L 4 80 -170 80 170 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vdda dir=inout}
T {vdda} -75 -156 0 0 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vss dir=inout}
T {vss} -75 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vbp dir=in}
T {vbp} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=en dir=in}
T {en} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=clk dir=in}
T {clk} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rst dir=in}
T {rst} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=d dir=in}
T {d} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=db dir=in}
T {db} -75 -16 0 0 0.15 0.15 {}
L 4 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=p1 dir=out}
T {p1} 75 -156 0 1 0.15 0.15 {}
L 4 80 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=p1b dir=out}
T {p1b} 75 -136 0 1 0.15 0.15 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=p2 dir=out}
T {p2} 75 -116 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=p2b dir=out}
T {p2b} 75 -96 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=p1e dir=out}
T {p1e} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=p2e dir=out}
T {p2e} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=strobe dir=out}
T {strobe} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=fb1 dir=out}
T {fb1} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=nfb1 dir=out}
T {nfb1} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=fb2 dir=out}
T {fb2} 75 24 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=nfb2 dir=out}
T {nfb2} 75 44 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=chop1 dir=out}
T {chop1} 75 64 0 1 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=chop1b dir=out}
T {chop1b} 75 84 0 1 0.15 0.15 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=retime dir=out}
T {retime} 75 104 0 1 0.15 0.15 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=bit0 dir=out}
T {bit0} 75 124 0 1 0.15 0.15 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=bit1 dir=out}
T {bit1} 75 144 0 1 0.15 0.15 {}
T {@symname} -75 175 0 0 0.2 0.2 {}
T {@name} -75 -195 0 0 0.2 0.2 {}
