* TEAL bias: IREF mirror, unit-source replicas, VCM and the cml2cmos shift loop
.subckt bias iref vbn vbm vcm vshift vcc vdd vss

* reference mirror
xm0 iref iref vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1            ; IREF diode, hv because iref can rise towards VCC before it conducts
xm1 pg iref vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1              ; copy of IREF for the PMOS mirror
xmp0 pg pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1              ; 100 uA diode, long channel for ratio accuracy
xmp1 vc pg vcc vcc sg13_hv_pmos w=100u l=2u ng=10 m=1           ; 250 uA into the unit replica
xmp2 vbm pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1             ; 100 uA into the NMOS replica

* vbn unit replica and beta helper
xqu uc vbn ue vss npn13G2 Nx=1 selft=0                                    ; unit source replica
xru ue vss vss rppd w=1e-6 l=2.84e-6                             ; 800 ohm, same geometry as the unit
xqd vc vc uc vss npn13G2 Nx=1 selft=0                                     ; diode drop holds the replica Vce near one Vbe, also while VCC ramps
xqf fc vc vbn vss npn13G2 Nx=1 selft=0                                    ; beta helper drives every unit base
xrf vcc fc vss rppd w=1e-6 l=5.6e-6                              ; 1.5 kohm keeps the helper Vce below 1.6 V when vbn is low and hot
xm2 vbn iref vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1             ; 100 uA follower pull-down
xcc vc vss cap_cmim w=36e-6 l=36e-6                              ; dominant pole of the vbn loop
xcn vbn vss cap_cmim w=58e-6 l=58e-6                             ; vbn decoupling

* vbm replica
xrsh vbm vx vss rppd w=1e-6 l=7.49e-6                            ; 0.2 V below the gate puts the replica drain near 0.3 V
xmr vx vbm vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=2             ; two unit tails at 50 uA each
xcm vbm vss cap_cmim w=36e-6 l=36e-6                             ; vbm decoupling

* vcm and the data mid-level tap
xra vcc vmid vss rppd w=1e-6 l=11.5e-6                           ; 3 kohm
xrb vmid vcm vss rppd w=1e-6 l=19.2e-6                           ; 5 kohm
xrd vcm vss vss rppd w=1e-6 l=162e-6                             ; 42 kohm
xcv vcm vss cap_cmim w=58e-6 l=58e-6                             ; centre tap decoupling
xcmid vmid vss cap_cmim w=20e-6 l=20e-6

* shift replica, one cml2cmos half
xqrf vcc vmid rf vss npn13G2 Nx=1 selft=0
xrs1 rf rt vss rppd w=1e-6 l=9.6e-6                              ; 2.5 kohm
xqrp rt vbn rpe vss npn13G2 Nx=1 selft=0
xrrp rpe vss vss rppd w=1e-6 l=23.1e-6                           ; 6 kohm, about 40 uA
xrs2 rt rs vss rppd w=1e-6 l=14.2e-6                             ; 3.7 kohm
xmrs rs vshift vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1           ; shift source, about 80 uA at typ

* 0.85 V reference, bandgap core with cascodes
xrl1 vcc bc1 vss rppd w=1e-6 l=77.1e-6                           ; 20 kohm
xrl2 vcc bc2 vss rppd w=1e-6 l=77.1e-6
xqk1 bc1 vc bk1 vss npn13G2 Nx=1 selft=0                                  ; cascodes keep the core below the Vce limit and out of saturation
xqk2 bc2 vc bk2 vss npn13G2 Nx=1 selft=0
xqg1 bk1 bg be vss npn13G2 Nx=1 selft=0
xqg2a bk2 bg be2 vss npn13G2 Nx=1 selft=0                                 ; eight separate instances for the area ratio
xqg2b bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2c bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2d bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2e bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2f bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2g bk2 bg be2 vss npn13G2 Nx=1 selft=0
xqg2h bk2 bg be2 vss npn13G2 Nx=1 selft=0
xrg1 be2 be vss rppd w=1e-6 l=10.15e-6                           ; 2.69 kohm, 20 uA per side
xrg2 be vss vss rppd w=1e-6 l=24.89e-6                           ; 6.5 kohm sets the temperature slope
xqa1 vcc bc1 ba vss npn13G2 Nx=1 selft=0
xqa2 bo bc2 ba vss npn13G2 Nx=1 selft=0
xmga ba iref vss vss sg13_hv_nmos w=0.8u l=2u ng=1 m=1           ; 20 uA amplifier tail
xrgo vcc bo vss rppd w=1e-6 l=193.2e-6                           ; 50 kohm
xcgo bo vss cap_cmim w=58e-6 l=58e-6                             ; dominant pole of the reference loop
xqgf gfc bo vrail vss npn13G2 Nx=1 selft=0
xrgf vcc gfc vss rppd w=1e-6 l=19.2e-6                           ; 5 kohm keeps the follower Vce below 1.6 V
xrgr vrail bg vss rppd w=1e-6 l=38.6e-6                          ; 10 kohm puts the amplifier rail 0.17 V above the bandgap
xrr1 bg vref vss rppd w=1e-6 l=36.12e-6                          ; 9.4 kohm
xrr2 vref vss vss rppd w=1e-6 l=195.5e-6                         ; 50.6 kohm
xcr vref vss cap_cmim w=20e-6 l=20e-6

* shift loop amplifier, on a 1.2 V rail from VCC so vshift holds while VDD is off
xmta vt vbm vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1            ; one unit tail
xma vshift vref vt vss sg13_lv_nmos w=8u l=1u ng=2 m=1
xmb vd rs vt vss sg13_lv_nmos w=8u l=1u ng=2 m=1
xmpb vd vd vrail vrail sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xmpa vshift vd vrail vrail sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xcs vshift vss cap_cmim w=36e-6 l=36e-6                          ; loop compensation and vshift decoupling

.ends bias
