v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist vco_dac"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {bus=true}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fine[7..0] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=itune dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=idac dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=bypass dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vcc dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {fine[7..0]} -55 -26 0 0 0.15 0.15 {}
T {itune} 55 -6 0 1 0.15 0.15 {}
T {idac} -55 14 0 0 0.15 0.15 {}
T {bypass} -55 34 0 0 0.15 0.15 {}
T {vcc} -24 -56 3 1 0.15 0.15 {}
T {vdd} 16 -56 3 1 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {@symname} -60 -84 0 0 0.2 0.2 {}
T {@name} -30 20 0 0 0.2 0.2 {}
