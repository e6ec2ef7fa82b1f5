* 8-bit binary current DAC for the oscillator fine tune
.subckt vco_dac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune idac bypass vcc vdd vss

* cascode and its base bias
* The npn13G2 cascode is the only device on itune, so no sg13_lv device sees
* the 2.5 V domain. Its base sits one Vbe plus 0.35 V up, which holds the sum
* node between 0.32 and 0.38 V over the corners.
xq1 itune cb sum vss npn13G2 Nx=1 selft=0  ; common-base cascode, 0 to 71 uA
xr1 vcc cb vss rppd w=0.5e-6 l=50e-6       ; 26 kohm, about 50 uA of bias
xq2 cb cb ce vss npn13G2 Nx=1 selft=0      ; Vbe tracking diode
xr2 ce vss vss rppd w=0.5e-6 l=13.3e-6     ; 7 kohm, 0.35 V

* gate reference
* The bias block sources 70 uA into a diode of 255 cells, so each cell copies
* 0.27 uA at every corner, what the cells carried on vbm at the cold corners,
* where the loop's gain in ppm a code sets the phase error. The cells' gates
* sit on vgate behind rhigh, and their own gate capacitance (about 15 pF) and
* the MIM set the time constant.
* The cells' gate leakage (3 to 10 nA at mid code over the corners, more with the
* cells off) drops across the resistor, and that drop is the step seen when the
* bypass opens, so the resistor is kept small and the MIM makes up the time
* constant.
xmd idac idac vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=255   ; diode, one cell for each source cell
xrf idac vgate vss rhigh w=1e-6 l=25e-6   ; 36 kohm, 0.10 to 0.37 mV of leakage drop at mid code
xcf1 vgate vss cap_cmim w=70e-6 l=70e-6   ; 7.4 pF
xcf2 vgate vss cap_cmim w=70e-6 l=70e-6   ; 7.4 pF
xcf3 vgate vss cap_cmim w=70e-6 l=70e-6   ; 7.4 pF
xcf4 vgate vss cap_cmim w=70e-6 l=70e-6   ; 7.4 pF, 1.5 to 2.6 us over the corners with the cells

* filter bypass
* An NMOS alone is enough, because vgate sits at 0.45 to 0.58 V. The switch is
* open while VDD is off, so the line then charges through the resistor. A
* half-size dummy on vgate, driven the other way, takes back the switch's
* channel charge when it opens.
xmb idac bypass vgate vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1   ; below 1 kohm, so the line settles in 1 to 1.9 us from power-up
xmbd vgate bypass_n vgate vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1   ; dummy, 70 to 110 uV of step without it, about 10 with it
xmbn bypass_n bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmbp bypass_n bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* binary sources
* Every bit is 2^k copies of one long-channel cell at the vgate line, 0.27 uA
* each, because the core moves about 1 % per 10 uA of itune. The switches scale
* with the bit too. With one small switch per bit the 128 cells of bit 7 sat
* lower and code 128 ran 80 ppm slower than code 127.
xms7 s7 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=128   ; 128 LSB cells
xmw7 sum fine7 s7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=128   ; one switch unit per cell, so every cell sees the same drop
xms6 s6 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=64   ; 64 LSB cells
xmw6 sum fine6 s6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=64   ; one switch unit per cell, so every cell sees the same drop
xms5 s5 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=32   ; 32 LSB cells
xmw5 sum fine5 s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32   ; one switch unit per cell, so every cell sees the same drop
xms4 s4 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=16   ; 16 LSB cells
xmw4 sum fine4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16   ; one switch unit per cell, so every cell sees the same drop
xms3 s3 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=8   ; 8 LSB cells
xmw3 sum fine3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8   ; one switch unit per cell, so every cell sees the same drop
xms2 s2 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=4   ; 4 LSB cells
xmw2 sum fine2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4   ; one switch unit per cell, so every cell sees the same drop
xms1 s1 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=2   ; 2 LSB cells
xmw1 sum fine1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2   ; one switch unit per cell, so every cell sees the same drop
xms0 s0 vgate vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1   ; 1 LSB cells
xmw0 sum fine0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ; one switch unit per cell, so every cell sees the same drop

* wire load estimates
cw1 sum vss 5f    ; wire load estimate, source array
cw2 idac vss 5f   ; wire load estimate, diode array

.ends vco_dac
