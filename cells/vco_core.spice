* Two-stage quadrature HBT ring oscillator with switched MIM bands
.subckt vco_core ip in qp qn band4 band3 band2 band1 band0 itune vbias vcc vdd vss

* stage I, driven by Q with the cross
* The inversion sits in this stage only, so Q lags I by 90 degrees. Moving it to
* stage Q makes Q lead and flips the phase detector sign.
xr1 vcc ip vss rppd w=8e-6 l=1.39e-6      ; 54 ohm, 0.3 V at the 5.5 mA stage current
xr2 vcc in vss rppd w=8e-6 l=1.39e-6      ; matched to xr1
xq1 in qn ei vss npn13G2 Nx=4 selft=0     ; main pair, 2.7 mA on four emitters, 0.7 mA each as the cross pair
xq2 ip qp ei vss npn13G2 Nx=4 selft=0     ; as xq1
xq3 in ip exi vss npn13G2 Nx=4 selft=0    ; cross pair, up to 3.5 mA when switched, so four emitters
xq4 ip in exi vss npn13G2 Nx=4 selft=0    ; as xq3

* stage Q, driven by I
xr3 vcc qp vss rppd w=8e-6 l=1.39e-6      ; as xr1
xr4 vcc qn vss rppd w=8e-6 l=1.39e-6      ; as xr1
xq5 qn ip eq1 vss npn13G2 Nx=4 selft=0    ; as xq1
xq6 qp in eq1 vss npn13G2 Nx=4 selft=0    ; as xq1
xq7 qn qp exq vss npn13G2 Nx=4 selft=0    ; as xq3
xq8 qp qn exq vss npn13G2 Nx=4 selft=0    ; as xq3

* ring bias line
* Every tail of the ring sits on vring, a copy of vbn behind 270 ohm and 1.85 pF, so
* the data path's fast ripple on vbn does not reach the ring.
xr9 vbias vring vss rppd w=4e-6 l=3.9e-6    ; 270 ohm, about 4 mV of base current at typ
xcr vring vss cap_cmim w=35e-6 l=35e-6      ; 1.85 pF, 320 MHz with xr9

* main tails
* The 109 ohm in each collector takes 0.3 V off the source, which would otherwise
* see 1.7 V Vce at VCC = 2.625 V and 105 C.
* The main sources run at 1.8 times the unit's emitter current density, so their Vbe
* stands above the unit's by about Vt ln 1.8 and their current falls against the cross
* tails as the die warms. That is the ring's temperature slope: with every tail a copy
* of the unit the ring runs about 4 % faster at 105 C than at -40 C.
xr5 ei tmi vss rppd w=4e-6 l=1.41e-6      ; 109 ohm Vce relief
xq9 tmi vring smi vss npn13G2 Nx=6 selft=0 ; 2.7 mA on six emitters, the density sets the slope
xr6 smi vss vss rppd w=12.6e-6 l=2.84e-6  ; 64 ohm, 2.7 mA with the Vbe step
xr7 eq1 tmq vss rppd w=4e-6 l=1.41e-6     ; 109 ohm Vce relief
xq10 tmq vring smq vss npn13G2 Nx=6 selft=0 ; as xq9
xr8 smq vss vss rppd w=12.6e-6 l=2.84e-6  ; 64 ohm

* cross-coupled tails
* The cross tails are vbn units like the main tails, so the ratio of regeneration
* to main current, which sets the frequency, does not follow VCC. The DAC
* draws its current through a PMOS diode at itune, and the diode is copied into the
* emitter of each cross tail, which takes that current off the cross pair. So a
* higher fine code leaves less regeneration current and the ring runs faster.
xr11 exi txi vss rppd w=4e-6 l=1.41e-6    ; 109 ohm Vce relief
xq12 txi vring sxi vss npn13G2 Nx=10 selft=0 ; cross tail, stage I, 3.0 mA at typ, near the unit density
xr12 sxi vss vss rppd w=12e-6 l=2.73e-6   ; 65 ohm, 3.0 mA, about 10 % above a main tail
xr13 exq txq vss rppd w=4e-6 l=1.41e-6    ; 109 ohm Vce relief
xq13 txq vring sxq vss npn13G2 Nx=10 selft=0 ; as xq12
xr14 sxq vss vss rppd w=12e-6 l=2.73e-6   ; 65 ohm

* fine-tune mirror
* The copies are 5:1 to the diode, which keeps the fine reach above 3 % at
* slow_hot, where the DAC's long cells run lowest. The channel is short so that
* the gates charge quickly at power-up. The copies see nearly all of VCC, but at
* 0.5 um the ring still moves by less than 2 ppm/mV with VCC.
xm1 itune itune vcc vcc sg13_hv_pmos w=15u l=0.5u ng=3 m=1    ; diode, DAC and hold current
xm2 sxi itune vcc vcc sg13_hv_pmos w=75u l=0.5u ng=15 m=1     ; copy into stage I, 5:1 so the DAC's full scale is 9 % of the cross tail
xm3 sxq itune vcc vcc sg13_hv_pmos w=75u l=0.5u ng=15 m=1     ; copy into stage Q, as xm2

* hold current
* One unit with ten times the emitter resistor keeps 26 uA in the diode at fine
* code 0. Without it itune floats up to VCC less 0.35 V there, and the DAC cascode
* then sees about 1.65 V Vce at VCC = 2.625 V, past the kit's 1.6 V.
xr15 itune holdc vss rppd w=1e-6 l=38e-6  ; 10 kohm Vce relief
xq11 holdc vring holde vss npn13G2 Nx=1 selft=0 ; hold unit
xr10 holde vss vss rppd w=1e-6 l=38e-6    ; 10 kohm

* fixed caps
xcfip ip vss cap_cmim w=12e-6 l=12e-6    ; 218 fF, band 0 at fine 255 stays 2 % above 5.25 GHz at slow_hot
xcfin in vss cap_cmim w=12e-6 l=12e-6    ; 218 fF, band 0 at fine 255 stays 2 % above 5.25 GHz at slow_hot
xcfqp qp vss cap_cmim w=12e-6 l=12e-6    ; 218 fF, band 0 at fine 255 stays 2 % above 5.25 GHz at slow_hot
xcfqn qn vss cap_cmim w=12e-6 l=12e-6    ; 218 fF, band 0 at fine 255 stays 2 % above 5.25 GHz at slow_hot

* band caps
* Each bit is 2^k separate unit MIM caps per node, so the bank stays binary
* including the cap sidewall. A single instance with m = 2^k divides the cap's
* 55 mohm series resistance and the operating point then fails to converge. The
* switch sits between the two cap plates of a stage and its drains are held at
* vss by 10 kohm bleeds: an off switch would otherwise float wherever a supply
* step couples it, up to 2 V at power-up.
* The 11.9 fF unit puts band 31 about 2 % below 4.75 GHz at ff_bcs_hot. A larger
* unit would take the top band step at slow_cold past 2 %.

* band bit 4
xcip4_0 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcip4_1 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_2 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_3 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_4 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_5 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_6 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_7 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_8 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_9 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_10 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_11 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_12 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_13 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_14 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcip4_15 ip dip4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_0 in din4 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcin4_1 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_2 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_3 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_4 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_5 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_6 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_7 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_8 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_9 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_10 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_11 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_12 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_13 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_14 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xcin4_15 in din4 cap_cmim w=2.76e-6 l=2.76e-6
xmi4 dip4 band4 din4 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=16   ; Ron well below the 2^k unit reactance
xrbip4 dip4 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbin4 din4 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xcqp4_0 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqp4_1 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_2 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_3 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_4 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_5 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_6 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_7 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_8 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_9 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_10 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_11 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_12 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_13 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_14 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqp4_15 qp dqp4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_0 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqn4_1 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_2 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_3 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_4 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_5 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_6 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_7 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_8 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_9 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_10 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_11 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_12 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_13 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_14 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xcqn4_15 qn dqn4 cap_cmim w=2.76e-6 l=2.76e-6
xmq4 dqp4 band4 dqn4 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=16   ; Ron well below the 2^k unit reactance
xrbqp4 dqp4 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbqn4 dqn4 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed

* band bit 3
xcip3_0 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcip3_1 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_2 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_3 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_4 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_5 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_6 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcip3_7 ip dip3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_0 in din3 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcin3_1 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_2 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_3 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_4 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_5 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_6 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xcin3_7 in din3 cap_cmim w=2.76e-6 l=2.76e-6
xmi3 dip3 band3 din3 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=8   ; Ron well below the 2^k unit reactance
xrbip3 dip3 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbin3 din3 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xcqp3_0 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqp3_1 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_2 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_3 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_4 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_5 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_6 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqp3_7 qp dqp3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_0 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqn3_1 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_2 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_3 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_4 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_5 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_6 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xcqn3_7 qn dqn3 cap_cmim w=2.76e-6 l=2.76e-6
xmq3 dqp3 band3 dqn3 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=8   ; Ron well below the 2^k unit reactance
xrbqp3 dqp3 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbqn3 dqn3 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed

* band bit 2
xcip2_0 ip dip2 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcip2_1 ip dip2 cap_cmim w=2.76e-6 l=2.76e-6
xcip2_2 ip dip2 cap_cmim w=2.76e-6 l=2.76e-6
xcip2_3 ip dip2 cap_cmim w=2.76e-6 l=2.76e-6
xcin2_0 in din2 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcin2_1 in din2 cap_cmim w=2.76e-6 l=2.76e-6
xcin2_2 in din2 cap_cmim w=2.76e-6 l=2.76e-6
xcin2_3 in din2 cap_cmim w=2.76e-6 l=2.76e-6
xmi2 dip2 band2 din2 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=4   ; Ron well below the 2^k unit reactance
xrbip2 dip2 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbin2 din2 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xcqp2_0 qp dqp2 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqp2_1 qp dqp2 cap_cmim w=2.76e-6 l=2.76e-6
xcqp2_2 qp dqp2 cap_cmim w=2.76e-6 l=2.76e-6
xcqp2_3 qp dqp2 cap_cmim w=2.76e-6 l=2.76e-6
xcqn2_0 qn dqn2 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqn2_1 qn dqn2 cap_cmim w=2.76e-6 l=2.76e-6
xcqn2_2 qn dqn2 cap_cmim w=2.76e-6 l=2.76e-6
xcqn2_3 qn dqn2 cap_cmim w=2.76e-6 l=2.76e-6
xmq2 dqp2 band2 dqn2 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=4   ; Ron well below the 2^k unit reactance
xrbqp2 dqp2 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbqn2 dqn2 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed

* band bit 1
xcip1_0 ip dip1 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcip1_1 ip dip1 cap_cmim w=2.76e-6 l=2.76e-6
xcin1_0 in din1 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcin1_1 in din1 cap_cmim w=2.76e-6 l=2.76e-6
xmi1 dip1 band1 din1 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=2   ; Ron well below the 2^k unit reactance
xrbip1 dip1 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbin1 din1 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xcqp1_0 qp dqp1 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqp1_1 qp dqp1 cap_cmim w=2.76e-6 l=2.76e-6
xcqn1_0 qn dqn1 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqn1_1 qn dqn1 cap_cmim w=2.76e-6 l=2.76e-6
xmq1 dqp1 band1 dqn1 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=2   ; Ron well below the 2^k unit reactance
xrbqp1 dqp1 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbqn1 dqn1 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed

* band bit 0
xcip0 ip dip0 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcin0 in din0 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xmi0 dip0 band0 din0 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=1   ; Ron well below the 2^k unit reactance
xrbip0 dip0 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbin0 din0 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xcqp0 qp dqp0 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xcqn0 qn dqn0 cap_cmim w=2.76e-6 l=2.76e-6   ; 11.9 fF unit
xmq0 dqp0 band0 dqn0 vss sg13_lv_nmos w=7.4u l=0.13u ng=2 m=1   ; Ron well below the 2^k unit reactance
xrbqp0 dqp0 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed
xrbqn0 dqn0 vss vss rppd w=0.5e-6 l=20e-6   ; 10 kohm bleed

* wire load estimates
cw1 ip vss 12f   ; wire load estimate, ring wiring inside the core
cw2 in vss 12f   ; wire load estimate, ring wiring inside the core
cw3 qp vss 12f   ; wire load estimate, ring wiring inside the core
cw4 qn vss 12f   ; wire load estimate, ring wiring inside the core
cw5 itune vss 3f   ; wire load estimate, mirror gate wiring inside the core

.ends vco_core
