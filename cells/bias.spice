* TEAL bias: IREF mirror, unit-source replicas, VCM, the cml2cmos shift loop and ready
.subckt bias iref vbn vbm vcm vshift idac ready vcc vdd vss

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

* fine DAC reference
* A second unit replica on vbn sets the DAC's current, and the PMOS mirror copies 28/100 of it.
* A copy taken straight off pg, the IREF mirror's gate, slowed every whole-slice transient more
* than twofold, so this branch keeps the reference off the IREF mirror.
xqr idac_sink vbn idac_emitter vss npn13G2 Nx=1 selft=0                   ; unit replica, 250 uA
xrr idac_emitter vss vss rppd w=1e-6 l=2.84e-6                   ; 800 ohm, same geometry as the unit
xmrd idac_sink idac_sink vcc vcc sg13_hv_pmos w=100u l=2u ng=10 m=1   ; 250 uA diode, as xmp1
xmrm idac idac_sink vcc vcc sg13_hv_pmos w=28u l=2u ng=2 m=1          ; 70 uA into the fine DAC's own reference diode

* vbm replica
xrsh vbm vx vss rppd w=1e-6 l=7.49e-6                            ; 0.2 V below the gate puts the replica drain near 0.3 V
xmr vx vbm vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=2             ; two unit tails at 50 uA each
xcm vbm vss cap_cmim w=36e-6 l=36e-6                             ; vbm decoupling

* vcm and the data mid-level tap
* The divider is low in impedance so that vcm settles (about 20 ns with the rx_term capacitor)
* well before the vbm check passes. ready does not sense vcm itself.
xra vcc vmid vss rppd w=1e-6 l=2.65e-6                           ; 750 ohm
xrb vmid vcm vss rppd w=1e-6 l=4.59e-6                           ; 1.25 kohm
xrd vcm vss vss rppd w=1e-6 l=40.58e-6                           ; 10.5 kohm
xcv vcm vss cap_cmim w=58e-6 l=58e-6                             ; centre tap decoupling
xcmid vmid vss cap_cmim w=20e-6 l=20e-6

* shift replica, one cml2cmos half
xqrf vcc vmid rf vss npn13G2 Nx=1 selft=0
xrs1 rf rt vss rppd w=1e-6 l=9.6e-6                              ; 2.5 kohm
xqrp rt vbn rpe vss npn13G2 Nx=1 selft=0
xrrp rpe vss vss rppd w=1e-6 l=23.1e-6                           ; 6 kohm, about 40 uA
xrs2 rt rs vss rppd w=1e-6 l=14.2e-6                             ; 3.7 kohm
xmrs rs vshift vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1           ; shift source, about 80 uA at typ, 2 um long to keep vshift in the amplifier's range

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

* ready checks, on VDD
* The check currents come from the IREF mirror on VCC, and the NOR that forms ready is pulled
* up by one of them, so ready stays low while VDD or IREF is missing. A check passes by pulling
* its node low.
xmkc check_sink pg vcc vcc sg13_hv_pmos w=8u l=2u ng=1 m=1         ; 20 uA
xmkn check_sink check_sink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmkr check_mirror check_sink vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmkd check_mirror check_mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmkm check_vbm_first check_mirror vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1   ; 50 uA
xmku check_vbm_first vbm vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1 ; unit tail copy
xmkb check_vbm_high check_vbm_first vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   ; passing level is only 0.3 to 0.4 V
xmka check_vbm_high check_vbm_first vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmke check_vbm check_vbm_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmkh check_vbm check_vbm_high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* vbn check, a unit source with four times its emitter resistor against 40 uA
xqkn vbn_copy vbn vbn_emitter vss npn13G2 Nx=1 selft=0
xrkn vbn_emitter vss vss rppd w=1e-6 l=11.36e-6                  ; 3.2 kohm, about 70 uA
xmkp vbn_copy vbn_copy vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
xmkq check_vbn_high vbn_copy vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
xmks check_vbn_high check_sink vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1   ; 40 uA
xmki check_vbn check_vbn_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmkj check_vbn check_vbn_high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* shift replica window, rs within about 40 mV of vref
* The pairs are unequal (3:1) to place each edge of the window, and their tails copy vbm. The
* first stage only swings down to the pair's source, so a PMOS stage restores the level.
xmht window_high_tail vbm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmha window_high_first rs window_high_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmhb window_high_diode vref window_high_tail vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmhd window_high_diode window_high_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmhc window_high_first window_high_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmhs window_high window_high_first vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmhk window_high check_sink vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; 10 uA
xmlt window_low_tail vbm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmla window_low_diode rs window_low_tail vss sg13_lv_nmos w=6u l=1u ng=2 m=1
xmlb window_low_first vref window_low_tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xmld window_low_diode window_low_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmlc window_low_first window_low_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmls window_low window_low_first vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmlk window_low check_sink vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1    ; 10 uA

* vref check, against 0.64 of VDD (0.73 to 0.81 V)
xrr3 vdd vdd_tap vss rppd w=1e-6 l=139.8e-6                      ; 36 kohm
xrr4 vdd_tap vss vss rppd w=1e-6 l=248.8e-6                      ; 64 kohm
xmrt reference_tail vbm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmra reference_diode vref reference_tail vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmrb reference_first vdd_tap reference_tail vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmrd reference_diode reference_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmrc reference_first reference_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmrs check_vref reference_first vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmrk check_vref check_sink vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1   ; 10 uA

* VCC check, a divider tap against vref, passes above about 2.25 V
xrv1 vcc supply_tap vss rppd w=1e-6 l=241.8e-6                   ; 62.2 kohm
xrv2 supply_tap vss vss rppd w=1e-6 l=146.8e-6                   ; 37.8 kohm
xmvt supply_tail vbm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmva supply_diode supply_tap supply_tail vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmvb supply_first vref supply_tail vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xmvd supply_diode supply_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmvc supply_first supply_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xmvs check_vcc supply_first vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xmvk check_vcc check_sink vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1    ; 10 uA

* six-input NOR and output buffer
* Checks can pass for a few nanoseconds while the supplies ramp, so the NOR's 10 uA pull-up
* charges 0.4 pF and every check must hold for about 25 ns before ready rises.
xmn1 all_ok check_vbm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmn2 all_ok check_vref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmn3 all_ok check_vbn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmn4 all_ok window_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmn5 all_ok window_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmn6 all_ok check_vcc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmkt nor_source check_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1   ; 10 uA pull-up
xmp1n nor1 check_vbm nor_source vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp2n nor2 check_vref nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp3n nor3 check_vbn nor2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp4n nor4 window_high nor3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp5n nor5 window_low nor4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmp6n all_ok check_vcc nor5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmkw all_ok vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1   ; about 1 uA keeper
xcok all_ok vss cap_cmim w=16e-6 l=16e-6                           ; 0.4 pF
xmo1n ready_n all_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmo1p ready_n all_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmo2n ready ready_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmo2p ready ready_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cwready ready vss 5f ; wire load estimate

.ends bias
