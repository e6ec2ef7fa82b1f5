* sg13_lv 1:4 deserialiser on the shared ck2 and ck4 clocks, dynamic latches
.subckt cmos_demux4 d ck2 ck4 q3 q2 q1 q0 vdd vss

* input delay, matches the divider path so the sample lands near mid-bit
xd0n d0 d vss vss sg13_lv_nmos w=0.3u l=0.13u ; small first stage to spare the cml2cmos
xd0p d0 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small first stage to spare the cml2cmos
xd1n1 d1 d0 d1_n vss sg13_lv_nmos w=0.3u l=0.15u ; stacked pair, 0.15 um channel for delay without more devices
xd1n2 d1_n d0 vss vss sg13_lv_nmos w=0.3u l=0.15u ; stacked pair, 0.15 um channel for delay without more devices
xd1p1 d1 d0 d1_p vdd sg13_lv_pmos w=0.6u l=0.15u ; stacked pair, 0.15 um channel for delay without more devices
xd1p2 d1_p d0 vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; stacked pair, 0.15 um channel for delay without more devices
xd2n1 d2 d1 d2_n1 vss sg13_lv_nmos w=0.3u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xd2n2 d2_n1 d1 d2_n2 vss sg13_lv_nmos w=0.3u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xd2n3 d2_n2 d1 vss vss sg13_lv_nmos w=0.3u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xd2p1 d2 d1 d2_p1 vdd sg13_lv_pmos w=0.6u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xd2p2 d2_p1 d1 d2_p2 vdd sg13_lv_pmos w=0.6u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xd2p3 d2_p2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.15u ; stack of three, 0.15 um channel for delay without more devices
xdinn din d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; sharp edge into three pass gates
xdinp din d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; sharp edge into three pass gates
cdin d vss 2f ; wire load estimate

* local clock phases
* The two windows open only while ck2 is high, and ck4 moves only while ck2 is low, so they never glitch.
xck2bn ck2b ck2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; two small gates on this net
xck2bp ck2b ck2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; two small gates on this net
xck2dn ck2d ck2b vss vss sg13_lv_nmos w=0.3u l=0.13u ; one pass gate
xck2dp ck2d ck2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; one pass gate
xck4bn ck4b ck4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; six pass gates and one nand input
xck4bp ck4b ck4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; six pass gates and one nand input
xlown1 low_n ck2 low_s vss sg13_lv_nmos w=0.6u l=0.13u ; series pair doubled
xlown2 low_s ck4b vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair doubled
xlowp1 low_n ck2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; matches the doubled series pair
xlowp2 low_n ck4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; matches the doubled series pair
xlowin low low_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast close of two pass gates
xlowip low low_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; fast close of two pass gates
xhighn1 high_n ck2 high_s vss sg13_lv_nmos w=0.6u l=0.13u ; series pair doubled
xhighn2 high_s ck4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; series pair doubled
xhighp1 high_n ck2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; matches the doubled series pair
xhighp2 high_n ck4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; matches the doubled series pair
xhighin high high_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; fast close of two pass gates
xhighip high high_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; fast close of two pass gates
cck2b ck2b vss 2f ; wire load estimate
cck2d ck2d vss 2f ; wire load estimate
cck4b ck4b vss 3f ; wire load estimate
clow low vss 2f ; wire load estimate
clow_n low_n vss 2f ; wire load estimate
chigh high vss 2f ; wire load estimate
chigh_n high_n vss 2f ; wire load estimate

* samples on both edges of ck2
* Every latch holds its bit on a gate node with no keeper. The longest hold is 2.4 ns (bit2, bit3), short
* enough for the leakage at 105 C, but the state is lost while the clocks are stopped in reset.
xrisetn din ck2b rise_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xrisetp din ck2d rise_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xrisein rise_x rise_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xriseip rise_x rise_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xbit1tn din low bit1_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit1tp din low_n bit1_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit1in bit1_x bit1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xbit1ip bit1_x bit1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xbit3tn din high bit3_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit3tp din high_n bit3_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit3in bit3_x bit3_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xbit3ip bit3_x bit3_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges

* rise samples moved into the two windows
* The rise latch opens on the same fall of ck2 that closes the windows, so rise_b delays its output past the close.
xrisebn rise_b rise_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, sets the hold after the window close
xrisebp rise_b rise_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum, sets the hold after the window close
xbit0tn rise_b low bit0_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit0tp rise_b low_n bit0_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit0in bit0_x bit0_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xbit0ip bit0_x bit0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xbit2tn rise_b high bit2_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit2tp rise_b high_n bit2_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xbit2in bit2_x bit2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xbit2ip bit2_x bit2_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges

* older pair held over the rise of ck4
xhold0tn bit0_x ck4 hold0_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xhold0tp bit0_x ck4b hold0_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xhold0in hold0_x hold0_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xhold0ip hold0_x hold0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xhold0bn hold0_b hold0_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; polarity, minimum 2:1
xhold0bp hold0_b hold0_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; polarity, minimum 2:1
xhold1tn bit1_x ck4 hold1_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xhold1tp bit1_x ck4b hold1_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xhold1in hold1_x hold1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; 2:1 for equal edges
xhold1ip hold1_x hold1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; 2:1 for equal edges
xhold1bn hold1_b hold1_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; polarity, minimum 2:1
xhold1bp hold1_b hold1_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; polarity, minimum 2:1

* all four outputs open on the fall of ck4
xout0tn hold0_b ck4b out0_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xout0tp hold0_b ck4 out0_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xout0n q0 out0_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout0p q0 out0_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xout1tn hold1_b ck4b out1_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xout1tp hold1_b ck4 out1_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xout1n q1 out1_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout1p q1 out1_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xout2tn bit2_x ck4b out2_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xout2tp bit2_x ck4 out2_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xout2n q2 out2_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout2p q2 out2_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
xout3tn bit3_x ck4b out3_m vss sg13_lv_nmos w=0.3u l=0.13u ; pass gate, twice minimum
xout3tp bit3_x ck4 out3_m vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, twice minimum
xout3n q3 out3_m vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout3p q3 out3_m vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
cq0 q0 vss 20f ; wire load estimate
cq1 q1 vss 20f ; wire load estimate
cq2 q2 vss 20f ; wire load estimate
cq3 q3 vss 20f ; wire load estimate

.ends cmos_demux4
