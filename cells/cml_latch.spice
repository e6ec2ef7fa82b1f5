* HBT CML latch, transparent while ckp - ckn is high
.subckt cml_latch dp dn ckp ckn qp qn vbias vcc vss

* loads
xr1 vcc qp vss rppd w=2e-6 l=1.28e-6     ; 200 ohm sets 0.3 V at 1.5 mA
xr2 vcc qn vss rppd w=2e-6 l=1.28e-6     ; 200 ohm sets 0.3 V at 1.5 mA

* input pair
xq1 qn dp nd vss npn13G2 Nx=1 selft=0    ; full-swing input from a sampler, single device is enough
xq2 qp dn nd vss npn13G2 Nx=1 selft=0    ; full-swing input from a sampler, single device is enough

* hold pair
xq3 qn qp nh vss npn13G2 Nx=1 selft=0    ; 1.5 mA, near peak fT for fast regeneration
xq4 qp qn nh vss npn13G2 Nx=1 selft=0    ; 1.5 mA, near peak fT for fast regeneration

* clock pair
xq5 nd ckp nt vss npn13G2 Nx=1 selft=0   ; steers the full 1.5 mA, below ICMAX
xq6 nh ckn nt vss npn13G2 Nx=1 selft=0   ; steers the full 1.5 mA, below ICMAX

* tail
xm1 nt vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=30   ; 30 vbm units of 50 uA

* wire load estimates
cw1 nd vss 2f      ; wire load estimate
cw2 nh vss 2f      ; wire load estimate
cw3 qp vss 8f      ; wire load estimate, output route
cw4 qn vss 8f      ; wire load estimate, output route
cw5 nt vss 3f      ; wire load estimate

.ends cml_latch
