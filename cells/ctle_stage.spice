* CTLE stage, emitter-degenerated HBT pair with RC peaking
.subckt ctle_stage inp inn outp outn vbias vcc vss

* input pair
xq1 outn inp ep vss npn13G2 Nx=2 selft=0 ; Nx=2 keeps a fully steered side (3.5 mA) at half the emitter limit
xq2 outp inn en vss npn13G2 Nx=2 selft=0 ; matched to xq1, separate instance

* loads
xrl1 vcc outn vss rppd w=6e-6 l=1.73e-6 ; 86 ohm, 1.75 mA puts the common mode at vcc - 0.15 V
xrl2 vcc outp vss rppd w=6e-6 l=1.73e-6 ; 86 ohm, as xrl1

* peaking network
xre ep en vss rppd w=3e-6 l=1.0e-6 ; 110 ohm, sets the DC gain near 0 dB so long runs stay linear
xce ep en cap_cmim w=30e-6 l=30e-6 ; 1.35 pF, zero near 1 GHz with xre

* split tails
xrc1 ep tp vss rppd w=6e-6 l=1.12e-6 ; 60 ohm drop keeps the tail Vce below 1.6 V at vcc 2.625 V and 105 C
xrc2 en tn vss rppd w=6e-6 l=1.12e-6 ; as xrc1
xq3 tp vbias sp vss npn13G2 Nx=7 selft=0 ; seven vbn units, 1.75 mA
xrt1 sp vss vss rppd w=4e-6 l=1.5e-6 ; 800/7 ohm unit degeneration
xq4 tn vbias sn vss npn13G2 Nx=7 selft=0 ; seven vbn units, 1.75 mA
xrt2 sn vss vss rppd w=4e-6 l=1.5e-6 ; 800/7 ohm unit degeneration

* wire loads
cw1 outp vss 20f ; wire load estimate, route to the next stage or the four samplers
cw2 outn vss 20f ; wire load estimate
cw3 ep vss 3f ; wire load estimate
cw4 en vss 3f ; wire load estimate
cw5 tp vss 2f ; wire load estimate
cw6 tn vss 2f ; wire load estimate
.ends ctle_stage
