* 8-bit binary current DAC for the oscillator fine tune
.subckt vco_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune ibias vcc vdd vss

* cascode and its base bias
* The npn13G2 cascode is the only device on itune, so no sg13_lv device sees
* the 2.5 V domain. Its base sits one Vbe plus 0.35 V up, which holds the sum
* node between 0.32 and 0.38 V over the corners.
xq1 itune cb sum vss npn13G2 Nx=1 selft=0  ; common-base cascode, 0 to 66 uA over the corners
xr1 vcc cb vss rppd w=0.5e-6 l=50e-6       ; 26 kohm, about 50 uA of bias
xq2 cb cb ce vss npn13G2 Nx=1 selft=0      ; Vbe tracking diode
xr2 ce vss vss rppd w=0.5e-6 l=13.3e-6     ; 7 kohm, 0.35 V

* binary sources
* Every bit is 2^k copies of one long-channel cell at the vbm gate, about 0.2 uA
* each, because the core moves about 1 % per 10 uA of itune. The switches scale
* with the bit too. With one small switch per bit the 128 cells of bit 7 sat
* lower and code 128 ran 80 ppm slower than code 127.
xms7 s7 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=128   ; 128 LSB cells
xmw7 sum fine7 s7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=128   ; one switch unit per cell, so every cell sees the same drop
xms6 s6 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=64   ; 64 LSB cells
xmw6 sum fine6 s6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=64   ; one switch unit per cell, so every cell sees the same drop
xms5 s5 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=32   ; 32 LSB cells
xmw5 sum fine5 s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32   ; one switch unit per cell, so every cell sees the same drop
xms4 s4 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=16   ; 16 LSB cells
xmw4 sum fine4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16   ; one switch unit per cell, so every cell sees the same drop
xms3 s3 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=8   ; 8 LSB cells
xmw3 sum fine3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8   ; one switch unit per cell, so every cell sees the same drop
xms2 s2 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=4   ; 4 LSB cells
xmw2 sum fine2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4   ; one switch unit per cell, so every cell sees the same drop
xms1 s1 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=2   ; 2 LSB cells
xmw1 sum fine1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2   ; one switch unit per cell, so every cell sees the same drop
xms0 s0 ibias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1   ; 1 LSB cells
xmw0 sum fine0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ; one switch unit per cell, so every cell sees the same drop

* wire load estimates
cw1 sum vss 5f    ; wire load estimate, source array

.ends vco_dac
