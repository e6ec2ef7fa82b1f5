* TEAL cml2cmos: data-level CML to 0/VDD CMOS
.subckt cml2cmos ip in out vshift vbias vcc vdd vss

* followers
xqfp vcc ip fp vss npn13G2 Nx=1 selft=0
xqfn vcc in fn vss npn13G2 Nx=1 selft=0

* level shift
xrs1p fp tp vss rppd w=1e-6 l=9.6e-6                             ; 2.5 kohm
xrs1n fn tn vss rppd w=1e-6 l=9.6e-6
xqpp tp vbias pep vss npn13G2 Nx=1 selft=0                                ; follower bias from vbn, about 40 uA
xqpn tn vbias pen vss npn13G2 Nx=1 selft=0
xrpp pep vss vss rppd w=1e-6 l=23.1e-6                           ; 6 kohm
xrpn pen vss vss rppd w=1e-6 l=23.1e-6
xrs2p tp sp vss rppd w=1e-6 l=14.2e-6                            ; 3.7 kohm
xrs2n tn sn vss rppd w=1e-6 l=14.2e-6
xcbp fp sp cap_cmim w=8e-6 l=8e-6                                ; edge bypass across the shift
xcbn fn sn cap_cmim w=8e-6 l=8e-6
xmsp sp vshift vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1           ; shift source, copy of the replica in bias
xmsn sn vshift vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1
cwsp sp vss 5f ; wire load estimate
cwsn sn vss 5f ; wire load estimate

* NMOS pair, both halves mirrored onto o1
xmt tail vshift vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1          ; half the shift current, about 40 uA at typ
xmp dp sp tail vss sg13_lv_nmos w=4u l=0.25u ng=2 m=1            ; narrow for less load on dp and dn, still 0.3 V of tail room
xmn dn sn tail vss sg13_lv_nmos w=4u l=0.25u ng=2 m=1
xmlp dp dp vdd vdd sg13_lv_pmos w=1.5u l=0.18u ng=1 m=1          ; short for less load on dp, wide enough to keep the pair saturated when hot
xmln dn dn vdd vdd sg13_lv_pmos w=1.5u l=0.18u ng=1 m=1
xmop o1 dp vdd vdd sg13_lv_pmos w=1.5u l=0.18u ng=1 m=1          ; sources the ip half current, same size as its diode
xmdn nd dn vdd vdd sg13_lv_pmos w=1.5u l=0.18u ng=1 m=1
xmnd nd nd vss vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xmno o1 nd vss vss sg13_lv_nmos w=1u l=0.25u ng=1 m=1             ; sinks the in half current, so both edges of o1 see equal drive
cwo1 o1 vss 2f ; wire load estimate

* output inverters
xmi1n o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmi1p o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmi2n out o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmi2p out o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cwout out vss 10f ; wire load estimate

.ends cml2cmos
