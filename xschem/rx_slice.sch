v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TEAL receive slice} -1400 -820 0 0 0.6 0.6 {}
T {Buses use the [a..b] form, which netlists as data0 to data31 like the cells' ports.
The [a:b] form would give data[0] and so on.} -1400 -760 0 0 0.3 0.3 {}
T {D0 on I} -410 -590 0 0 0.2 0.2 {}
T {D1 on Ib} -410 -390 0 0 0.2 0.2 {}
T {E0 on Q} -410 -190 0 0 0.2 0.2 {}
T {E1 on Qb} -410 70 0 0 0.2 0.2 {}
T {E0 retimed on Ib, E1 on I} -260 -330 0 0 0.2 0.2 {}
T {100 ohm differential} -1210 -120 0 0 0.2 0.2 {}
N -1400 -320 -1260 -320 {lab=chp}
N -1260 -320 -1080 -320 {lab=chp}
N -1400 -280 -1220 -280 {lab=chn}
N -1220 -280 -1080 -280 {lab=chn}
N -1260 -320 -1260 -260 {lab=chp}
N -1220 -280 -1220 -260 {lab=chn}
N -920 -320 -800 -320 {lab=ctp}
N -920 -280 -780 -280 {lab=ctn}
N -800 -640 -800 -440 {lab=ctp}
N -800 -440 -800 -320 {lab=ctp}
N -800 -320 -800 -240 {lab=ctp}
N -800 -240 -800 -40 {lab=ctp}
N -780 -620 -780 -420 {lab=ctn}
N -780 -420 -780 -280 {lab=ctn}
N -780 -280 -780 -220 {lab=ctn}
N -780 -220 -780 -20 {lab=ctn}
N -800 -640 -580 -640 {lab=ctp}
N -800 -440 -580 -440 {lab=ctp}
N -800 -240 -580 -240 {lab=ctp}
N -800 -40 -580 -40 {lab=ctp}
N -780 -620 -580 -620 {lab=ctn}
N -780 -420 -580 -420 {lab=ctn}
N -780 -220 -580 -220 {lab=ctn}
N -780 -20 -580 -20 {lab=ctn}
N -740 -580 -740 -360 {lab=cki_p}
N -740 -360 -740 120 {lab=cki_p}
N -720 -560 -720 -380 {lab=cki_n}
N -720 -380 -720 140 {lab=cki_n}
N -700 -180 -700 40 {lab=ckq_p}
N -700 40 -700 160 {lab=ckq_p}
N -680 -160 -680 20 {lab=ckq_n}
N -680 20 -680 180 {lab=ckq_n}
N -740 -580 -580 -580 {lab=cki_p}
N -720 -560 -580 -560 {lab=cki_n}
N -720 -380 -580 -380 {lab=cki_n}
N -740 -360 -580 -360 {lab=cki_p}
N -700 -180 -580 -180 {lab=ckq_p}
N -680 -160 -580 -160 {lab=ckq_n}
N -680 20 -580 20 {lab=ckq_n}
N -700 40 -580 40 {lab=ckq_p}
N -640 -600 -640 -400 {lab=vbm}
N -640 -400 -640 -200 {lab=vbm}
N -640 -200 -640 0 {lab=vbm}
N -640 0 -640 580 {lab=vbm}
N -640 -600 -580 -600 {lab=vbm}
N -640 -400 -580 -400 {lab=vbm}
N -640 -200 -580 -200 {lab=vbm}
N -640 0 -580 0 {lab=vbm}
N -420 -640 200 -640 {lab=d0p}
N -420 -620 200 -620 {lab=d0n}
N -420 -440 200 -440 {lab=d1p}
N -420 -420 200 -420 {lab=d1n}
N -420 -240 -280 -240 {lab=s0p}
N -420 -220 -280 -220 {lab=s0n}
N -420 -40 -280 -40 {lab=s1p}
N -420 -20 -280 -20 {lab=s1n}
N -360 -160 -360 20 {lab=cki_p}
N -360 20 -360 120 {lab=cki_p}
N -340 -180 -340 40 {lab=cki_n}
N -340 40 -340 140 {lab=cki_n}
N -340 -180 -280 -180 {lab=cki_n}
N -360 -160 -280 -160 {lab=cki_p}
N -360 20 -280 20 {lab=cki_p}
N -340 40 -280 40 {lab=cki_n}
N -320 -200 -320 0 {lab=vbm}
N -320 0 -320 580 {lab=vbm}
N -320 -200 -280 -200 {lab=vbm}
N -320 0 -280 0 {lab=vbm}
N -120 -240 200 -240 {lab=e0p}
N -120 -220 200 -220 {lab=e0n}
N -120 -40 200 -40 {lab=e1p}
N -120 -20 200 -20 {lab=e1n}
N -740 120 -560 120 {lab=cki_p}
N -560 120 -360 120 {lab=cki_p}
N -360 120 200 120 {lab=cki_p}
N -720 140 -540 140 {lab=cki_n}
N -540 140 -340 140 {lab=cki_n}
N -340 140 200 140 {lab=cki_n}
N -700 160 -520 160 {lab=ckq_p}
N -680 180 -500 180 {lab=ckq_n}
N -560 120 -560 240 {lab=cki_p}
N -540 140 -540 240 {lab=cki_n}
N -520 160 -520 240 {lab=ckq_p}
N -500 180 -500 240 {lab=ckq_n}
N 400 -400 600 -400 {bus=true lab=data[0..31]}
N 400 -200 600 -200 {bus=true lab=edge[0..31]}
N 400 0 600 0 {lab=lane_clk}
N -1400 320 -620 320 {bus=true lab=band[4..0]}
N -1400 360 -620 360 {bus=true lab=fine[7..0]}
N -1260 -140 -1260 600 {lab=vcm}
N -1020 -220 -1020 560 {lab=vbn}
N -540 440 -540 560 {lab=vbn}
N 240 260 240 560 {lab=vbn}
N 280 260 280 580 {lab=vbm}
N 320 260 320 620 {lab=vshift}
N -1020 560 -540 560 {lab=vbn}
N -540 560 -260 560 {lab=vbn}
N -260 560 240 560 {lab=vbn}
N -640 580 -500 580 {lab=vbm}
N -500 580 -320 580 {lab=vbm}
N -320 580 -220 580 {lab=vbm}
N -220 580 280 580 {lab=vbm}
N -1260 600 -180 600 {lab=vcm}
N -140 620 320 620 {lab=vshift}
N -260 560 -260 680 {lab=vbn}
N -220 580 -220 680 {lab=vbm}
N -180 600 -180 680 {lab=vcm}
N -140 620 -140 680 {lab=vshift}
N -1400 760 -320 760 {lab=iref}
N -80 760 600 760 {lab=bias_ready}
C {ipin.sym} -1400 -320 0 0 {name=p1 lab=chp sim_pinnumber=1}
C {ipin.sym} -1400 -280 0 0 {name=p2 lab=chn sim_pinnumber=2}
C {ipin.sym} -1400 320 0 0 {name=p4 lab=band[4..0] sim_pinnumber=4}
C {ipin.sym} -1400 360 0 0 {name=p5 lab=fine[7..0] sim_pinnumber=5}
C {ipin.sym} -1400 400 0 0 {name=p6 lab=rst sim_pinnumber=6}
C {ipin.sym} -1400 440 0 0 {name=p14 lab=dac_bypass sim_pinnumber=7}
C {ipin.sym} -1400 760 0 0 {name=p3 lab=iref sim_pinnumber=3}
C {iopin.sym} -1400 880 0 1 {name=p11 lab=vcc sim_pinnumber=12}
C {iopin.sym} -1400 920 0 1 {name=p12 lab=vdd sim_pinnumber=13}
C {iopin.sym} -1400 960 0 1 {name=p13 lab=vss sim_pinnumber=14}
C {opin.sym} 600 -400 0 0 {name=p9 lab=data[0..31] sim_pinnumber=10}
C {opin.sym} 600 -200 0 0 {name=p10 lab=edge[0..31] sim_pinnumber=11}
C {opin.sym} 600 0 0 0 {name=p7 lab=lane_clk sim_pinnumber=8}
C {opin.sym} 600 760 0 0 {name=p8 lab=bias_ready sim_pinnumber=9}
C {rx_term.sym} -1240 -200 0 0 {name=xterm}
C {lab_pin.sym} -1220 -140 0 1 {name=l1 lab=vss}
C {ctle.sym} -1000 -300 0 0 {name=xctle}
C {lab_pin.sym} -1000 -380 0 1 {name=l2 lab=vcc}
C {lab_pin.sym} -980 -220 0 1 {name=l3 lab=vss}
C {sampler.sym} -500 -600 0 0 {name=xd0}
C {lab_pin.sym} -500 -680 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} -500 -520 0 1 {name=l5 lab=vss}
C {sampler.sym} -500 -400 0 0 {name=xd1}
C {lab_pin.sym} -500 -480 0 1 {name=l6 lab=vcc}
C {lab_pin.sym} -500 -320 0 1 {name=l7 lab=vss}
C {sampler.sym} -500 -200 0 0 {name=xe0}
C {lab_pin.sym} -500 -280 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} -500 -120 0 1 {name=l9 lab=vss}
C {sampler.sym} -500 0 0 0 {name=xe1}
C {lab_pin.sym} -500 -80 0 1 {name=l10 lab=vcc}
C {lab_pin.sym} -500 80 0 1 {name=l11 lab=vss}
C {cml_latch.sym} -200 -200 0 0 {name=xr0}
C {lab_pin.sym} -200 -280 0 1 {name=l12 lab=vcc}
C {lab_pin.sym} -200 -120 0 1 {name=l13 lab=vss}
C {cml_latch.sym} -200 0 0 0 {name=xr1}
C {lab_pin.sym} -200 -80 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} -200 80 0 1 {name=l15 lab=vss}
C {deser.sym} 300 -300 0 0 {name=xdes}
C {lab_pin.sym} 280 -700 0 0 {name=l16 lab=vcc}
C {lab_pin.sym} 320 -700 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 200 200 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 360 260 0 1 {name=l19 lab=vss}
C {clocking.sym} -500 340 0 0 {name=xclk}
C {lab_pin.sym} -380 320 0 1 {name=l20 lab=vcc}
C {lab_pin.sym} -380 360 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -460 440 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -500 440 3 0 {name=l48 lab=idac}
C {lab_pin.sym} -580 440 3 0 {name=l49 lab=dac_bypass}
C {bias.sym} -200 760 0 0 {name=xbias}
C {lab_pin.sym} -240 840 3 0 {name=l23 lab=vcc}
C {lab_pin.sym} -200 840 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} -160 840 3 0 {name=l25 lab=vss}
C {lab_pin.sym} -80 720 0 1 {name=l50 lab=idac}
C {lab_wire.sym} -860 -320 0 0 {name=l26 lab=ctp}
C {lab_wire.sym} -860 -280 0 0 {name=l27 lab=ctn}
C {lab_wire.sym} 100 120 0 0 {name=l28 lab=cki_p}
C {lab_wire.sym} 100 140 0 0 {name=l29 lab=cki_n}
C {lab_wire.sym} -570 160 0 0 {name=l30 lab=ckq_p}
C {lab_wire.sym} -570 180 0 0 {name=l31 lab=ckq_n}
C {lab_wire.sym} 0 -640 0 0 {name=l32 lab=d0p}
C {lab_wire.sym} 0 -620 0 0 {name=l33 lab=d0n}
C {lab_wire.sym} 0 -440 0 0 {name=l34 lab=d1p}
C {lab_wire.sym} 0 -420 0 0 {name=l35 lab=d1n}
C {lab_wire.sym} -300 -240 0 0 {name=l36 lab=s0p}
C {lab_wire.sym} -300 -220 0 0 {name=l37 lab=s0n}
C {lab_wire.sym} -370 -40 0 0 {name=l38 lab=s1p}
C {lab_wire.sym} -370 -20 0 0 {name=l39 lab=s1n}
C {lab_wire.sym} 0 -240 0 0 {name=l40 lab=e0p}
C {lab_wire.sym} 0 -220 0 0 {name=l41 lab=e0n}
C {lab_wire.sym} 0 -40 0 0 {name=l42 lab=e1p}
C {lab_wire.sym} 0 -20 0 0 {name=l43 lab=e1n}
C {lab_wire.sym} 0 560 0 0 {name=l44 lab=vbn}
C {lab_wire.sym} 0 580 0 0 {name=l45 lab=vbm}
C {lab_wire.sym} -800 600 0 0 {name=l46 lab=vcm}
C {lab_wire.sym} 0 620 0 0 {name=l47 lab=vshift}
