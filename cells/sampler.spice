* HBT CML master-slave sampler, captures on the rising edge of ckp - ckn
.subckt sampler dp dn ckp ckn qp qn vbias vcc vss

* master loads
xrm1 vcc mp vss rppd w=2e-6 l=1.6e-6     ; 240 ohm sets 0.3 V at 1.25 mA
xrm2 vcc mn vss rppd w=2e-6 l=1.6e-6     ; 240 ohm sets 0.3 V at 1.25 mA

* master input pair
* Four separate instances per side because the kit draws area mismatch once per
* instance, so only separate devices average it (offset 3 sigma near 5.5 mV).
xqm1a mn dp md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm1b mn dp md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm1c mn dp md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm1d mn dp md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm2a mp dn md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm2b mp dn md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm2c mp dn md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm2d mp dn md vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging

* master hold pair
* Also four instances per side, because its mismatch at the start of regeneration
* refers to the input with little gain in between (2 mV rms with single devices).
xqm3a mn mp mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm3b mn mp mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm3c mn mp mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm3d mn mp mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm4a mp mn mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm4b mp mn mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm4c mp mn mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging
xqm4d mp mn mh vss npn13G2 Nx=1 selft=0  ; one of four, offset averaging

* master clock pair, tracks while ckn is high
xqm5 md ckn mt vss npn13G2 Nx=1 selft=0  ; steers the full 1.25 mA, below ICMAX
xqm6 mh ckp mt vss npn13G2 Nx=1 selft=0  ; steers the full 1.25 mA, below ICMAX

* master tail
xmm1 mt vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=25   ; 25 vbm units of 50 uA

* slave loads
xrs1 vcc qp vss rppd w=2e-6 l=1.6e-6     ; 240 ohm sets 0.3 V at 1.25 mA
xrs2 vcc qn vss rppd w=2e-6 l=1.6e-6     ; 240 ohm sets 0.3 V at 1.25 mA

* slave input pair
xqs1 qn mp sd vss npn13G2 Nx=1 selft=0   ; full-swing input, single device is enough
xqs2 qp mn sd vss npn13G2 Nx=1 selft=0   ; full-swing input, single device is enough

* slave hold pair
xqs3 qn qp sh vss npn13G2 Nx=1 selft=0   ; 1.25 mA, near peak fT for fast regeneration
xqs4 qp qn sh vss npn13G2 Nx=1 selft=0   ; 1.25 mA, near peak fT for fast regeneration

* slave clock pair, tracks while ckp is high
xqs5 sd ckp st vss npn13G2 Nx=1 selft=0  ; steers the full 1.25 mA, below ICMAX
xqs6 sh ckn st vss npn13G2 Nx=1 selft=0  ; steers the full 1.25 mA, below ICMAX

* slave tail
xms1 st vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=25   ; 25 vbm units of 50 uA

* wire load estimates
cw1 mp vss 4f      ; wire load estimate, master to slave
cw2 mn vss 4f      ; wire load estimate, master to slave
cw3 md vss 2f      ; wire load estimate
cw4 mh vss 2f      ; wire load estimate
cw5 sd vss 2f      ; wire load estimate
cw6 sh vss 2f      ; wire load estimate
cw7 qp vss 8f      ; wire load estimate, output route
cw8 qn vss 8f      ; wire load estimate, output route
cw9 mt vss 3f      ; wire load estimate
cw10 st vss 3f     ; wire load estimate

.ends sampler
