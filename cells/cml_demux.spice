* CML 1:2 demultiplexer, five latches, both outputs change after rising ckp
.subckt cml_demux dp dn ckp ckn ap an bp bn vbias vcc vss

* path a, latch 1: transparent while ckp is high, holds the bit present at the falling edge
xra1 vcc a1n vss rppd w=1e-6 l=4.41e-6     ; 1.2 kohm x 0.25 mA gives the 0.3 V data swing
xra2 vcc a1p vss rppd w=1e-6 l=4.41e-6     ; matched to xra1
xqa1 a1n dp a1e vss npn13G2 Nx=1 selft=0           ; input pair, Nx=1 is plenty at 0.25 mA and keeps the load on the source small
xqa2 a1p dn a1e vss npn13G2 Nx=1 selft=0           ; input pair
xqa3 a1n a1p a1h vss npn13G2 Nx=1 selft=0          ; hold pair, same size as the input pair for equal loading
xqa4 a1p a1n a1h vss npn13G2 Nx=1 selft=0          ; hold pair
xqa5 a1e ckp a1t vss npn13G2 Nx=1 selft=0          ; clock pair, base at clock level
xqa6 a1h ckn a1t vss npn13G2 Nx=1 selft=0          ; clock pair
xma1 a1t vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; 4 vbm units, 0.25 mA, since this latch drives only latch a2

* path a, latch 2: transparent while ckp is low
xrb1 vcc a2n vss rppd w=1e-6 l=4.41e-6     ; 1.2 kohm, as latch a1
xrb2 vcc a2p vss rppd w=1e-6 l=4.41e-6     ; 1.2 kohm, as latch a1
xqb1 a2n a1p a2e vss npn13G2 Nx=1 selft=0          ; input pair, as latch a1
xqb2 a2p a1n a2e vss npn13G2 Nx=1 selft=0          ; input pair, as latch a1
xqb3 a2n a2p a2h vss npn13G2 Nx=1 selft=0          ; hold pair, as latch a1
xqb4 a2p a2n a2h vss npn13G2 Nx=1 selft=0          ; hold pair, as latch a1
xqb5 a2e ckn a2t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xqb6 a2h ckp a2t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xmb1 a2t vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; 4 vbm units, 0.25 mA, as latch a1

* path a, latch 3: transparent while ckp is high, drives ap and an
xrc1 vcc an vss rppd w=1e-6 l=2.06e-6      ; 600 ohm x 0.5 mA, 0.3 V swing into the next stage
xrc2 vcc ap vss rppd w=1e-6 l=2.06e-6      ; matched to xrc1
xqc1 an a2p a3e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqc2 ap a2n a3e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqc3 an ap a3h vss npn13G2 Nx=1 selft=0            ; hold pair, as latch a1
xqc4 ap an a3h vss npn13G2 Nx=1 selft=0            ; hold pair, as latch a1
xqc5 a3e ckp a3t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xqc6 a3h ckn a3t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xmc1 a3t vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=8   ; 8 vbm units, 0.5 mA, because at 0.25 mA the slower output cost L2 15 ps of margin at fast_cold

* path b, latch 1: transparent while ckp is low, holds the bit present at the rising edge
xrd1 vcc b1n vss rppd w=1e-6 l=4.41e-6     ; 1.2 kohm, as latch a1
xrd2 vcc b1p vss rppd w=1e-6 l=4.41e-6     ; 1.2 kohm, as latch a1
xqd1 b1n dp b1e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqd2 b1p dn b1e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqd3 b1n b1p b1h vss npn13G2 Nx=1 selft=0          ; hold pair, as latch a1
xqd4 b1p b1n b1h vss npn13G2 Nx=1 selft=0          ; hold pair, as latch a1
xqd5 b1e ckn b1t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xqd6 b1h ckp b1t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xmd1 b1t vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=4   ; 4 vbm units, 0.25 mA, as latch a1

* path b, latch 2: transparent while ckp is high, drives bp and bn
xre1 vcc bn vss rppd w=1e-6 l=2.06e-6      ; 600 ohm, as latch a3
xre2 vcc bp vss rppd w=1e-6 l=2.06e-6      ; 600 ohm, as latch a3
xqe1 bn b1p b2e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqe2 bp b1n b2e vss npn13G2 Nx=1 selft=0           ; input pair, as latch a1
xqe3 bn bp b2h vss npn13G2 Nx=1 selft=0            ; hold pair, as latch a1
xqe4 bp bn b2h vss npn13G2 Nx=1 selft=0            ; hold pair, as latch a1
xqe5 b2e ckp b2t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xqe6 b2h ckn b2t vss npn13G2 Nx=1 selft=0          ; clock pair, as latch a1
xme1 b2t vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=8   ; 8 vbm units, 0.5 mA, as latch a3

* Each vbm unit carries 50 uA at 0.3 V but about 60 uA at the 0.5 to 0.8 V
* where this tail sits, so the tail has fewer units than its current suggests.

* wire loads
cw1 dp vss 8f    ; wire load estimate, input split to two latches
cw2 dn vss 8f    ; wire load estimate
cw3 ckp vss 15f  ; wire load estimate, clock spine across five latches
cw4 ckn vss 15f  ; wire load estimate
cw5 ap vss 10f   ; wire load estimate, route to the next stage
cw6 an vss 10f   ; wire load estimate
cw7 bp vss 10f   ; wire load estimate
cw8 bn vss 10f   ; wire load estimate

.ends cml_demux
