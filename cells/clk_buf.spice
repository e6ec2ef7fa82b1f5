* CML clock buffer with emitter-follower outputs at clock level
.subckt clk_buf ip in op on vbias vcc vss

* buffer
xr1 vcc bn vss rppd w=2e-6 l=2.06e-6     ; 300 ohm, 0.3 V at 1 mA
xr2 vcc bp vss rppd w=2e-6 l=2.06e-6     ; matched to xr1
xq1 bn ip e vss npn13G2 Nx=1 selft=0    ; input pair, 1 mA
xq2 bp in e vss npn13G2 Nx=1 selft=0    ; input pair
xr3 e t vss rppd w=2e-6 l=2.06e-6       ; 300 ohm Vce relief for the tail at 2.625 V and 105 C
xq3 t vbias s vss npn13G2 Nx=4 selft=0  ; four vbn units, 1 mA
xr4 s vss vss rppd w=4e-6 l=2.84e-6     ; 200 ohm

* emitter followers
* The 600 ohm in each source collector drops 0.45 V, so the source stays below
* 1.4 V Vce when the output sits at 2.625 V minus a hot Vbe.
* Self-heating is off in the two followers. With it on, the stress bench's
* power-up at typ and 105 C stalled after the VBIC NaN under every solver setting.
xq4 vcc bp op vss npn13G2 Nx=2 selft=0  ; follower, two emitters because one peaked at 4.4 mA when this cell drove the 40 L2 latches
xq5 vcc bn on vss npn13G2 Nx=2 selft=0  ; follower, as xq4
xr5 op fp vss rppd w=1e-6 l=2.06e-6     ; 600 ohm Vce relief
xr6 on fn vss rppd w=1e-6 l=2.06e-6     ; 600 ohm Vce relief
xq6 fp vbias sp vss npn13G2 Nx=3 selft=0 ; three vbn units, 0.75 mA to slew the clock pins
xr7 sp vss vss rppd w=3e-6 l=2.84e-6    ; 800/3 ohm
xq7 fn vbias sn vss npn13G2 Nx=3 selft=0 ; three vbn units
xr8 sn vss vss rppd w=3e-6 l=2.84e-6    ; 800/3 ohm

* wire load estimates
cw1 bp vss 5f     ; wire load estimate
cw2 bn vss 5f     ; wire load estimate
cw3 op vss 30f    ; wire load estimate, clock route to the samplers
cw4 on vss 30f    ; wire load estimate, clock route to the samplers

.ends clk_buf
