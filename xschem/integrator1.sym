v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -230 80 -230 {}
L 4 -80 230 80 230 {}
L 4 -80 -230 -80 230 {}
L 4 80 -230 80 230 {}
L 4 -100 -210 -80 -210 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=vdda dir=inout}
T {vdda} -75 -216 0 0 0.15 0.15 {}
L 4 -100 -190 -80 -190 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=vss dir=inout}
T {vss} -75 -196 0 0 0.15 0.15 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=vbp dir=in}
T {vbp} -75 -176 0 0 0.15 0.15 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vbpc dir=in}
T {vbpc} -75 -156 0 0 0.15 0.15 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vcmi dir=in}
T {vcmi} -75 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vcmo dir=in}
T {vcmo} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vbe0 dir=in}
T {vbe0} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vbe1 dir=in}
T {vbe1} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=p1 dir=in}
T {p1} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=p1b dir=in}
T {p1b} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=p2 dir=in}
T {p2} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=p2b dir=in}
T {p2b} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=p1e dir=in}
T {p1e} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=p2e dir=in}
T {p2e} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=fb1 dir=in}
T {fb1} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=nfb1 dir=in}
T {nfb1} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=fb2 dir=in}
T {fb2} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=nfb2 dir=in}
T {nfb2} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=chop1 dir=in}
T {chop1} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=chop1b dir=in}
T {chop1b} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=rst dir=in}
T {rst} -75 184 0 0 0.15 0.15 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=rstb dir=in}
T {rstb} -75 204 0 0 0.15 0.15 {}
L 4 80 -210 100 -210 {}
B 5 97.5 -212.5 102.5 -207.5 {name=v1p dir=out}
T {v1p} 75 -216 0 1 0.15 0.15 {}
L 4 80 -190 100 -190 {}
B 5 97.5 -192.5 102.5 -187.5 {name=v1n dir=out}
T {v1n} 75 -196 0 1 0.15 0.15 {}
L 4 80 -170 100 -170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=crossed dir=out}
T {crossed} 75 -176 0 1 0.15 0.15 {}
L 4 80 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=straight dir=out}
T {straight} 75 -156 0 1 0.15 0.15 {}
T {@symname} -75 235 0 0 0.2 0.2 {}
T {@name} -75 -255 0 0 0.2 0.2 {}
