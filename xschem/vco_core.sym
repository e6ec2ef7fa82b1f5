v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist vco_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 -20 -80 -20 {bus=true}
L 4 -100 20 -80 20 {}
L 4 -20 60 -20 80 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 20 60 20 80 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ip dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=in dir=out}
B 5 97.5 17.5 102.5 22.5 {name=qp dir=out}
B 5 97.5 37.5 102.5 42.5 {name=qn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band[4..0] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=itune dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vbias dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vcc dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {ip} 75 -46 0 1 0.15 0.15 {}
T {in} 75 -26 0 1 0.15 0.15 {}
T {qp} 75 14 0 1 0.15 0.15 {}
T {qn} 75 34 0 1 0.15 0.15 {}
T {band[4..0]} -75 -26 0 0 0.15 0.15 {}
T {itune} -75 14 0 0 0.15 0.15 {}
T {vbias} -24 56 3 0 0.15 0.15 {}
T {vcc} -24 -56 3 1 0.15 0.15 {}
T {vdd} 16 -56 3 1 0.15 0.15 {}
T {vss} 16 56 3 0 0.15 0.15 {}
T {@symname} -80 -84 0 0 0.2 0.2 {}
T {@name} -10 -6 0 0 0.2 0.2 {}
