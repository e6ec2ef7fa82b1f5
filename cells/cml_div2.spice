* CML divide-by-two, quadrature outputs at data level
.subckt cml_div2 ckp ckn ip in qp qn vbias vcc vss

* latch I, transparent while ckn is high, so ip changes after falling ckp edges
xri1 vcc in vss rppd w=2e-6 l=2.06e-6      ; 300 ohm x 1 mA gives the 0.3 V data swing
xri2 vcc ip vss rppd w=2e-6 l=2.06e-6      ; matched to xri1, w=2u for 1 mA
xqi1 in qn ie1 vss npn13G2 Nx=1 selft=0    ; input pair, 1 mA is well below peak fT current of Nx=1
xqi2 ip qp ie1 vss npn13G2 Nx=1 selft=0    ; input pair
xqi3 in ip ie2 vss npn13G2 Nx=1 selft=0    ; hold pair, same size as the input pair
xqi4 ip in ie2 vss npn13G2 Nx=1 selft=0    ; hold pair
xqi5 ie1 ckn ti vss npn13G2 Nx=1 selft=0   ; clock pair, base at clock level, steers the full 1 mA
xqi6 ie2 ckp ti vss npn13G2 Nx=1 selft=0   ; clock pair
xmi1 ti vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=17   ; 17 vbm units, 1 mA at the 0.75 V tail node

* latch Q, transparent while ckp is high
xrq1 vcc qn vss rppd w=2e-6 l=2.06e-6      ; as xri1
xrq2 vcc qp vss rppd w=2e-6 l=2.06e-6      ; matched to xrq1
xqq1 qn ip qe1 vss npn13G2 Nx=1 selft=0    ; input pair
xqq2 qp in qe1 vss npn13G2 Nx=1 selft=0    ; input pair
xqq3 qn qp qe2 vss npn13G2 Nx=1 selft=0    ; hold pair
xqq4 qp qn qe2 vss npn13G2 Nx=1 selft=0    ; hold pair
xqq5 qe1 ckp tq vss npn13G2 Nx=1 selft=0   ; clock pair
xqq6 qe2 ckn tq vss npn13G2 Nx=1 selft=0   ; clock pair
xmq1 tq vbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=17   ; 17 vbm units, 1 mA at the 0.75 V tail node

* Each vbm unit carries 50 uA at 0.3 V but about 60 uA at the 0.5 to 0.8 V
* where this tail sits, so the tail has fewer units than its current suggests.

* wire loads
cw1 ip vss 10f   ; wire load estimate, loop plus route to the clock buffer
cw2 in vss 10f   ; wire load estimate
cw3 qp vss 10f   ; wire load estimate
cw4 qn vss 10f   ; wire load estimate
cw5 ckp vss 8f   ; wire load estimate
cw6 ckn vss 8f   ; wire load estimate

.ends cml_div2
