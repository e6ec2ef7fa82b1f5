v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist clocking"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -60 -100 -60 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 0 -100 0 -80 {}
L 4 -120 -20 -100 -20 {bus=true}
L 4 -120 20 -100 20 {bus=true}
L 4 -80 80 -80 100 {}
L 4 -40 80 -40 100 {}
L 4 0 80 0 100 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 40 80 40 100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=ckip dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=ckin dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=ckqp dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=ckqn dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=band[4..0] dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=fine[7..0] dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=vbn dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=idac dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=dac_bypass dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=vcc dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {ckip} -64 -76 3 1 0.15 0.15 {}
T {ckin} -44 -76 3 1 0.15 0.15 {}
T {ckqp} -24 -76 3 1 0.15 0.15 {}
T {ckqn} -4 -76 3 1 0.15 0.15 {}
T {band[4..0]} -95 -26 0 0 0.15 0.15 {}
T {fine[7..0]} -95 14 0 0 0.15 0.15 {}
T {vbn} -44 76 3 0 0.15 0.15 {}
T {idac} -4 76 3 0 0.15 0.15 {}
T {dac_bypass} -84 76 3 0 0.15 0.15 {}
T {vss} 36 76 3 0 0.15 0.15 {}
T {vcc} 95 -26 0 1 0.15 0.15 {}
T {vdd} 95 14 0 1 0.15 0.15 {}
T {@symname} 20 -70 0 0 0.2 0.2 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
