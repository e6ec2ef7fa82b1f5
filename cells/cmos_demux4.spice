* sg13_lv 1:4 deserialiser on the shared ck2 and ck4 clocks, dynamic latches
.subckt cmos_demux4 d ck2 ck4 q3 q2 q1 q0 vdd vss

* Every MIM in this cell has its top plate (PLUS) on vss. The kit model puts 55 mohm in series at PLUS,
* and with PLUS on the signal nodes the deck found no operating point at slow_cold.

* input delay, matches the divider path so the sample lands near mid-bit
* Each stage is a minimum inverter into a MIM load. Stacked devices had floating inner nodes that
* the gate edges pumped past the rails, and long gates kicked their outputs the same way.
xd0n d0 d vss vss sg13_lv_nmos w=0.15u l=0.13u
xd0p d0 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcd0 vss d0 cap_cmim w=1.5e-6 l=1.5e-6
xd1n d1 d0 vss vss sg13_lv_nmos w=0.15u l=0.18u
xd1p d1 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xcd1 vss d1 cap_cmim w=1.5e-6 l=1.5e-6
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.18u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xcd2 vss d2 cap_cmim w=1.45e-6 l=1.45e-6
xdinn din d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdinp din d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
cdin d vss 2f ; wire load estimate

* local clock phases
* The two windows open only while ck2 is high, and ck4 moves only while ck2 is low, so they never glitch.
xck2bn ck2b ck2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xck2bp ck2b ck2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xck2dn ck2d ck2b vss vss sg13_lv_nmos w=0.15u l=0.13u
xck2dp ck2d ck2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xck4bn ck4b ck4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xck4bp ck4b ck4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* window nands with a shared ck2 foot
* Exactly one of ck4 and ck4b is high while ck2 moves, so win_s always sits on one nand output and
* never floats at ground, where the foot's turn-off would pull it below vss.
xwinn win_s ck2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xlown low_n ck4b win_s vss sg13_lv_nmos w=0.3u l=0.13u
xlowp1 low_n ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlowp2 low_n ck4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlowin low low_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xlowip low low_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhighn high_n ck4 win_s vss sg13_lv_nmos w=0.3u l=0.13u
xhighp1 high_n ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhighp2 high_n ck4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhighin high high_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xhighip high high_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
cck2b ck2b vss 2f ; wire load estimate
cck2d ck2d vss 2f ; wire load estimate
cck4b ck4b vss 3f ; wire load estimate
clow low vss 2f ; wire load estimate
clow_n low_n vss 2f ; wire load estimate
chigh high vss 2f ; wire load estimate
chigh_n high_n vss 2f ; wire load estimate

* samples on both edges of ck2
* Every latch holds its bit on a gate node and a MIM, with no keeper. The longest hold is 2.4 ns (bit2,
* bit3), short enough for the leakage at 105 C, but the state is lost while the clocks are stopped in reset.
* The pass gates are minimum and the MIMs sized so that the charge a closing gate leaves on its node
* stays within about 30 mV of the rail at ff and -40 C.
xrisetn din ck2b rise_m vss sg13_lv_nmos w=0.15u l=0.13u
xrisetp din ck2d rise_m vdd sg13_lv_pmos w=0.15u l=0.13u
xrisein rise_x rise_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xriseip rise_x rise_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcrise_m vss rise_m cap_cmim w=1.6e-6 l=1.6e-6
xcrise_x vss rise_x cap_cmim w=1.4e-6 l=1.4e-6 ; slow edge into rise_b
xbit1tn din low bit1_m vss sg13_lv_nmos w=0.15u l=0.13u
xbit1tp din low_n bit1_m vdd sg13_lv_pmos w=0.15u l=0.13u
xbit1in bit1_x bit1_m vss vss sg13_lv_nmos w=0.3u l=0.13u
xbit1ip bit1_x bit1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcbit1_m vss bit1_m cap_cmim w=1.8e-6 l=1.8e-6
xbit3tn din high bit3_m vss sg13_lv_nmos w=0.15u l=0.13u
xbit3tp din high_n bit3_m vdd sg13_lv_pmos w=0.15u l=0.13u
xbit3in bit3_x bit3_m vss vss sg13_lv_nmos w=0.3u l=0.13u
xbit3ip bit3_x bit3_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcbit3_m vss bit3_m cap_cmim w=1.8e-6 l=1.8e-6

* rise samples moved into the two windows
* The rise latch opens on the same fall of ck2 that closes the windows, so rise_b delays its output past the close.
xrisebn rise_b rise_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xrisebp rise_b rise_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbit0tn rise_b low bit0_m vss sg13_lv_nmos w=0.15u l=0.13u
xbit0tp rise_b low_n bit0_m vdd sg13_lv_pmos w=0.15u l=0.13u
xbit0in bit0_x bit0_m vss vss sg13_lv_nmos w=0.3u l=0.13u
xbit0ip bit0_x bit0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcbit0_m vss bit0_m cap_cmim w=2.0e-6 l=2.0e-6 ; larger, rise_b overshoots while it holds
xbit2tn rise_b high bit2_m vss sg13_lv_nmos w=0.15u l=0.13u
xbit2tp rise_b high_n bit2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xbit2in bit2_x bit2_m vss vss sg13_lv_nmos w=0.3u l=0.13u
xbit2ip bit2_x bit2_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcbit2_m vss bit2_m cap_cmim w=2.0e-6 l=2.0e-6 ; larger, rise_b overshoots while it holds

* older pair held over the rise of ck4
xhold0tn bit0_x ck4 hold0_m vss sg13_lv_nmos w=0.15u l=0.13u
xhold0tp bit0_x ck4b hold0_m vdd sg13_lv_pmos w=0.15u l=0.13u
xhold0in hold0_x hold0_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xhold0ip hold0_x hold0_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold0bn hold0_b hold0_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; polarity
xhold0bp hold0_b hold0_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; polarity
xchold0_m vss hold0_m cap_cmim w=1.6e-6 l=1.6e-6
xchold0_x vss hold0_x cap_cmim w=1.14e-6 l=1.14e-6 ; slow edge into hold0_b
xhold1tn bit1_x ck4 hold1_m vss sg13_lv_nmos w=0.15u l=0.13u
xhold1tp bit1_x ck4b hold1_m vdd sg13_lv_pmos w=0.15u l=0.13u
xhold1in hold1_x hold1_m vss vss sg13_lv_nmos w=0.15u l=0.13u
xhold1ip hold1_x hold1_m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhold1bn hold1_b hold1_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; polarity
xhold1bp hold1_b hold1_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; polarity
xchold1_m vss hold1_m cap_cmim w=1.6e-6 l=1.6e-6
xchold1_x vss hold1_x cap_cmim w=1.14e-6 l=1.14e-6 ; slow edge into hold1_b

* all four outputs open on the fall of ck4
xout0tn hold0_b ck4b out0_m vss sg13_lv_nmos w=0.15u l=0.13u
xout0tp hold0_b ck4 out0_m vdd sg13_lv_pmos w=0.15u l=0.13u
xout0n q0 out0_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout0p q0 out0_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xcout0_m vss out0_m cap_cmim w=1.4e-6 l=1.4e-6
xout1tn hold1_b ck4b out1_m vss sg13_lv_nmos w=0.15u l=0.13u
xout1tp hold1_b ck4 out1_m vdd sg13_lv_pmos w=0.15u l=0.13u
xout1n q1 out1_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout1p q1 out1_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xcout1_m vss out1_m cap_cmim w=1.4e-6 l=1.4e-6
xout2tn bit2_x ck4b out2_m vss sg13_lv_nmos w=0.15u l=0.13u
xout2tp bit2_x ck4 out2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xout2n q2 out2_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout2p q2 out2_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xcout2_m vss out2_m cap_cmim w=1.4e-6 l=1.4e-6
xout3tn bit3_x ck4b out3_m vss sg13_lv_nmos w=0.15u l=0.13u
xout3tp bit3_x ck4 out3_m vdd sg13_lv_pmos w=0.15u l=0.13u
xout3n q3 out3_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout3p q3 out3_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xcout3_m vss out3_m cap_cmim w=1.4e-6 l=1.4e-6
cq0 q0 vss 20f ; wire load estimate
cq1 q1 vss 20f ; wire load estimate
cq2 q2 vss 20f ; wire load estimate
cq3 q3 vss 20f ; wire load estimate

.ends cmos_demux4
