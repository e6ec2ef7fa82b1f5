v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ctle"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 0 -80 0 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=vbias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {inp} -55 -26 0 0 0.15 0.15 {}
T {inn} -55 14 0 0 0.15 0.15 {}
T {outp} 55 -26 0 1 0.15 0.15 {}
T {outn} 55 14 0 1 0.15 0.15 {}
T {vbias} -16 44 0 1 0.15 0.15 {}
T {vcc} 4 -56 0 0 0.15 0.15 {}
T {vss} 24 44 0 0 0.15 0.15 {}
T {@symname} -20 -8 0 0 0.2 0.2 {}
T {@name} -60 -84 0 0 0.2 0.2 {}
