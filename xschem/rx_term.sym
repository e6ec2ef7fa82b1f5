v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist rx_term"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=inp dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=inn dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vcm dir=in}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {inp} -36 -36 0 0 0.15 0.15 {}
T {inn} 36 -36 0 1 0.15 0.15 {}
T {vcm} -36 24 0 0 0.15 0.15 {}
T {vss} 36 24 0 1 0.15 0.15 {}
T {@symname} 44 -20 0 0 0.2 0.2 {}
T {@name} 44 0 0 0 0.2 0.2 {}
