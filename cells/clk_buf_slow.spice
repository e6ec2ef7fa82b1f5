* CML clock buffer for the 2.5 and 1.25 GHz deserialiser clocks, emitter-follower outputs at clock level
.subckt clk_buf_slow ip in op on vbias vcc vss

* buffer
xr1 vcc bn vss rppd w=1e-6 l=2.06e-6     ; 600 ohm, 0.3 V at 0.5 mA
xr2 vcc bp vss rppd w=1e-6 l=2.06e-6     ; matched to xr1
xq1 bn ip e vss npn13G2 Nx=1 selft=0    ; input pair, 0.5 mA
xq2 bp in e vss npn13G2 Nx=1 selft=0    ; input pair
xr3 e t vss rppd w=1e-6 l=2.06e-6       ; 600 ohm, the same 0.3 V of Vce relief as in clk_buf
xq3 t vbias s vss npn13G2 Nx=2 selft=0  ; two vbn units, 0.5 mA
xr4 s vss vss rppd w=2e-6 l=2.84e-6     ; 400 ohm

* emitter followers
* Each source collector resistor keeps clk_buf's 0.45 V drop, so the source stays below
* 1.4 V Vce at 2.625 V and 105 C. Self-heating is off, as in the clk_buf followers.
xq4 vcc bp op vss npn13G2 Nx=2 selft=0  ; follower, two emitters for the charging peak of the 40 L2 clock pairs
xq5 vcc bn on vss npn13G2 Nx=2 selft=0  ; follower, as xq4
xr5 op fp vss rppd w=1e-6 l=3.24e-6     ; 900 ohm Vce relief
xr6 on fn vss rppd w=1e-6 l=3.24e-6     ; 900 ohm Vce relief
xq6 fp vbias sp vss npn13G2 Nx=2 selft=0 ; two vbn units, 0.5 mA gives 105 to 135 ps edges into the 40 L2 clock pairs, 0.25 mA gave 210 ps
xr7 sp vss vss rppd w=2e-6 l=2.84e-6    ; 400 ohm
xq7 fn vbias sn vss npn13G2 Nx=2 selft=0 ; two vbn units
xr8 sn vss vss rppd w=2e-6 l=2.84e-6    ; 400 ohm

* wire load estimates
cw1 bp vss 5f     ; wire load estimate
cw2 bn vss 5f     ; wire load estimate
cw3 op vss 30f    ; wire load estimate, clock route to the demux latches
cw4 on vss 30f    ; wire load estimate, clock route to the demux latches

.ends clk_buf_slow
