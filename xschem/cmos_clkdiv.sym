v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cmos_clkdiv"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -60 -28 -48 -20 {}
L 4 -48 -20 -60 -12 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ck dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=ck2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ck4 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=lane_clk dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ck} -45 -26 0 0 0.15 0.15 {}
T {ck2} 55 -46 0 1 0.15 0.15 {}
T {ck4} 55 -6 0 1 0.15 0.15 {}
T {lane_clk} 55 34 0 1 0.15 0.15 {}
T {rst} -55 14 0 0 0.15 0.15 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 44 0 0 0.15 0.15 {}
T {@symname} -60 -84 0 0 0.2 0.2 {}
T {@name} -35 -6 0 0 0.2 0.2 {}
