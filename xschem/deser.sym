v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist deser"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -380 80 -380 {}
L 4 80 -380 80 540 {}
L 4 80 540 -80 540 {}
L 4 -80 540 -80 -380 {}
L 4 -80 412 -68 420 {}
L 4 -68 420 -80 428 {}
L 4 -100 -340 -80 -340 {}
L 4 -100 -320 -80 -320 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 420 -80 420 {}
L 4 -100 440 -80 440 {}
L 4 -100 500 -80 500 {}
L 4 80 300 100 300 {}
L 4 80 -100 100 -100 {bus=true}
L 4 80 100 100 100 {bus=true}
L 4 -60 540 -60 560 {}
L 4 -20 540 -20 560 {}
L 4 20 540 20 560 {}
L 4 -20 -400 -20 -380 {}
L 4 20 -400 20 -380 {}
L 4 60 540 60 560 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=d0p dir=in}
B 5 -102.5 -322.5 -97.5 -317.5 {name=d0n dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=d1p dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=d1n dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=e0p dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=e0n dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=e1p dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=e1n dir=in}
B 5 -102.5 417.5 -97.5 422.5 {name=ckp dir=in}
B 5 -102.5 437.5 -97.5 442.5 {name=ckn dir=in}
B 5 -102.5 497.5 -97.5 502.5 {name=rst dir=in}
B 5 97.5 297.5 102.5 302.5 {name=lane_clk dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=data[0..31] dir=out}
B 5 97.5 97.5 102.5 102.5 {name=edge[0..31] dir=out}
B 5 -62.5 557.5 -57.5 562.5 {name=vbn dir=in}
B 5 -22.5 557.5 -17.5 562.5 {name=vbm dir=in}
B 5 17.5 557.5 22.5 562.5 {name=vshift dir=in}
B 5 -22.5 -402.5 -17.5 -397.5 {name=vcc dir=inout}
B 5 17.5 -402.5 22.5 -397.5 {name=vdd dir=inout}
B 5 57.5 557.5 62.5 562.5 {name=vss dir=inout}
T {d0p} -75 -344 0 0 0.15 0.15 {}
T {d0n} -75 -324 0 0 0.15 0.15 {}
T {d1p} -75 -144 0 0 0.15 0.15 {}
T {d1n} -75 -124 0 0 0.15 0.15 {}
T {e0p} -75 56 0 0 0.15 0.15 {}
T {e0n} -75 76 0 0 0.15 0.15 {}
T {e1p} -75 256 0 0 0.15 0.15 {}
T {e1n} -75 276 0 0 0.15 0.15 {}
T {ckp} -65 416 0 0 0.15 0.15 {}
T {ckn} -75 436 0 0 0.15 0.15 {}
T {rst} -75 496 0 0 0.15 0.15 {}
T {lane_clk} 75 296 0 1 0.15 0.15 {}
T {data[0..31]} 75 -104 0 1 0.15 0.15 {}
T {edge[0..31]} 75 96 0 1 0.15 0.15 {}
T {vbn} -64 536 3 0 0.15 0.15 {}
T {vbm} -24 536 3 0 0.15 0.15 {}
T {vshift} 16 536 3 0 0.15 0.15 {}
T {vss} 56 536 3 0 0.15 0.15 {}
T {vcc} -24 -376 3 1 0.15 0.15 {}
T {vdd} 16 -376 3 1 0.15 0.15 {}
T {@symname} -40 -250 0 0 0.25 0.25 {}
T {@name} -40 -220 0 0 0.2 0.2 {}
