v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 0 -100 0 {}
L 4 -60 -80 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 -80 60 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vbn dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vbm dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=vcm dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=vshift dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=idac dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ready dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {iref} -95 -6 0 0 0.15 0.15 {}
T {vbn} -64 -56 3 1 0.15 0.15 {}
T {vbm} -24 -56 3 1 0.15 0.15 {}
T {vcm} 16 -56 3 1 0.15 0.15 {}
T {vshift} 56 -56 3 1 0.15 0.15 {}
T {idac} 95 -46 0 1 0.15 0.15 {}
T {ready} 95 -6 0 1 0.15 0.15 {}
T {vcc} -44 56 3 0 0.15 0.15 {}
T {vdd} -4 56 3 0 0.15 0.15 {}
T {vss} 36 56 3 0 0.15 0.15 {}
T {@symname} -60 10 0 0 0.2 0.2 {}
T {@name} -60 30 0 0 0.2 0.2 {}
