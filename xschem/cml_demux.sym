v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cml_demux"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -60 12 -48 20 {}
L 4 -48 20 -60 28 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -20 60 -20 80 {}
L 4 0 -80 0 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ckp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ckn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=ap dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=an dir=out}
B 5 77.5 17.5 82.5 22.5 {name=bp dir=out}
B 5 77.5 37.5 82.5 42.5 {name=bn dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=vbias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {dp} -55 -46 0 0 0.15 0.15 {}
T {dn} -55 -26 0 0 0.15 0.15 {}
T {ckp} -45 14 0 0 0.15 0.15 {}
T {ckn} -55 34 0 0 0.15 0.15 {}
T {ap} 55 -46 0 1 0.15 0.15 {}
T {an} 55 -26 0 1 0.15 0.15 {}
T {bp} 55 14 0 1 0.15 0.15 {}
T {bn} 55 34 0 1 0.15 0.15 {}
T {vbias} -24 56 3 0 0.15 0.15 {}
T {vcc} 4 -56 0 0 0.15 0.15 {}
T {vss} 16 56 3 0 0.15 0.15 {}
T {@symname} -60 -84 0 0 0.2 0.2 {}
T {@name} -25 -6 0 0 0.2 0.2 {}
