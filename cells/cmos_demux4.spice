* sg13_lv 1:4 deserialiser on the shared ck2 and ck4 clocks
.subckt cmos_demux4 d ck2 ck4 q3 q2 q1 q0 vdd vss

* input delay, matches the divider path so the sample lands near mid-bit
xdin0n d0 d vss vss sg13_lv_nmos w=0.3u l=0.13u ; small first stage to spare the cml2cmos
xdin0p d0 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small first stage to spare the cml2cmos
xdin1n1 d1 d0 din1_n vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin1n2 din1_n d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin1p1 d1 d0 din1_p vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdin1p2 din1_p d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdin2n1 d2 d1 din2_n vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin2n2 din2_n d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin2p1 d2 d1 din2_p vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdin2p2 din2_p d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdin3n1 d3 d2 din3_n vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin3n2 din3_n d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; stacked pair for delay at low current
xdin3p1 d3 d2 din3_p vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdin3p2 din3_p d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; stacked pair for delay at low current
xdinpn dp d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; restores the polarity
xdinpp dp d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; restores the polarity
xdinxn din dp vss vss sg13_lv_nmos w=0.6u l=0.13u ; sharp edge into two pass gates
xdinxp din dp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; sharp edge into two pass gates
cdin d vss 2f ; wire load estimate

* local clock phases
xc2an ck2n ck2 vss vss sg13_lv_nmos w=0.6u l=0.13u ; one light load on the shared trunk
xc2ap ck2n ck2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; one light load on the shared trunk
xc2bn ck2p ck2n vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives the clocks of three flops
xc2bp ck2p ck2n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; drives the clocks of three flops
xc4an ck4n ck4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; one light load on the shared trunk
xc4ap ck4n ck4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; one light load on the shared trunk
xc4bn ck4p ck4n vss vss sg13_lv_nmos w=0.6u l=0.13u ; drives the clocks of six flops
xc4bp ck4p ck4n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; drives the clocks of six flops
cck2n ck2n vss 3f ; wire load estimate
cck2p ck2p vss 3f ; wire load estimate
cck4n ck4n vss 3f ; wire load estimate
cck4p ck4p vss 3f ; wire load estimate

* even and odd samples on both edges of ck2
xrisetn1 din ck2n rise_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xrisetp1 din ck2p rise_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xrisei1n rise_mb rise_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xrisei1p rise_mb rise_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xrisek1a rise_k1p rise_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xrisek1b rise_m ck2n rise_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xrisek1c rise_m ck2p rise_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xrisek1d rise_k1n rise_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xrisetn2 rise_mb ck2p rise_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xrisetp2 rise_mb ck2n rise_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xrisei2n rise_x rise_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xrisei2p rise_x rise_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xrisek2a rise_k2p rise_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xrisek2b rise_s ck2p rise_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xrisek2c rise_s ck2n rise_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xrisek2d rise_k2n rise_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

xfalltn1 din ck2p fall_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xfalltp1 din ck2n fall_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xfalli1n fall_mb fall_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xfalli1p fall_mb fall_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xfallk1a fall_k1p fall_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfallk1b fall_m ck2p fall_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfallk1c fall_m ck2n fall_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfallk1d fall_k1n fall_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfalltn2 fall_mb ck2n fall_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xfalltp2 fall_mb ck2p fall_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xfalli2n fall_x fall_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xfalli2p fall_x fall_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xfallk2a fall_k2p fall_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfallk2b fall_s ck2n fall_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfallk2c fall_s ck2p fall_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfallk2d fall_k2n fall_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

* odd sample moved onto the rise of ck2
xheldtn1 fall_x ck2n held_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xheldtp1 fall_x ck2p held_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xheldi1n held_mb held_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xheldi1p held_mb held_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xheldk1a held_k1p held_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xheldk1b held_m ck2n held_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xheldk1c held_m ck2p held_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xheldk1d held_k1n held_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xheldtn2 held_mb ck2p held_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xheldtp2 held_mb ck2n held_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xheldi2n held_x held_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xheldi2p held_x held_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xheldk2a held_k2p held_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xheldk2b held_s ck2p held_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xheldk2c held_s ck2n held_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xheldk2d held_k2n held_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

* first pair on the rise of ck4
xfirsttn1 held_x ck4n first_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xfirsttp1 held_x ck4p first_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xfirsti1n first_mb first_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xfirsti1p first_mb first_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xfirstk1a first_k1p first_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfirstk1b first_m ck4n first_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfirstk1c first_m ck4p first_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfirstk1d first_k1n first_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfirsttn2 first_mb ck4p first_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xfirsttp2 first_mb ck4n first_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xfirsti2n first_x first_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xfirsti2p first_x first_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xfirstk2a first_k2p first_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfirstk2b first_s ck4p first_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xfirstk2c first_s ck4n first_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xfirstk2d first_k2n first_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

xsecondtn1 rise_x ck4n second_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsecondtp1 rise_x ck4p second_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsecondi1n second_mb second_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xsecondi1p second_mb second_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xsecondk1a second_k1p second_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsecondk1b second_m ck4n second_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsecondk1c second_m ck4p second_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsecondk1d second_k1n second_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsecondtn2 second_mb ck4p second_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsecondtp2 second_mb ck4n second_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsecondi2n second_x second_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xsecondi2p second_x second_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xsecondk2a second_k2p second_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsecondk2b second_s ck4p second_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsecondk2c second_s ck4n second_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsecondk2d second_k2n second_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

* all four outputs launched on the fall of ck4
xout0tn1 first_x ck4p out0_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout0tp1 first_x ck4n out0_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout0i1n out0_mb out0_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xout0i1p out0_mb out0_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xout0k1a out0_k1p out0_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout0k1b out0_m ck4p out0_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout0k1c out0_m ck4n out0_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout0k1d out0_k1n out0_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout0tn2 out0_mb ck4n out0_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout0tp2 out0_mb ck4p out0_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout0i2n out0_x out0_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xout0i2p out0_x out0_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xout0k2a out0_k2p out0_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout0k2b out0_s ck4n out0_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout0k2c out0_s ck4p out0_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout0k2d out0_k2n out0_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout0on q0 out0_s vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout0op q0 out0_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
cq0 q0 vss 20f ; wire load estimate

xout1tn1 second_x ck4p out1_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout1tp1 second_x ck4n out1_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout1i1n out1_mb out1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xout1i1p out1_mb out1_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xout1k1a out1_k1p out1_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout1k1b out1_m ck4p out1_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout1k1c out1_m ck4n out1_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout1k1d out1_k1n out1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout1tn2 out1_mb ck4n out1_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout1tp2 out1_mb ck4p out1_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout1i2n out1_x out1_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xout1i2p out1_x out1_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xout1k2a out1_k2p out1_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout1k2b out1_s ck4n out1_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout1k2c out1_s ck4p out1_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout1k2d out1_k2n out1_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout1on q1 out1_s vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout1op q1 out1_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
cq1 q1 vss 20f ; wire load estimate

xout2tn1 held_x ck4p out2_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout2tp1 held_x ck4n out2_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout2i1n out2_mb out2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xout2i1p out2_mb out2_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xout2k1a out2_k1p out2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout2k1b out2_m ck4p out2_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout2k1c out2_m ck4n out2_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout2k1d out2_k1n out2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout2tn2 out2_mb ck4n out2_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout2tp2 out2_mb ck4p out2_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout2i2n out2_x out2_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xout2i2p out2_x out2_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xout2k2a out2_k2p out2_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout2k2b out2_s ck4n out2_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout2k2c out2_s ck4p out2_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout2k2d out2_k2n out2_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout2on q2 out2_s vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout2op q2 out2_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
cq2 q2 vss 20f ; wire load estimate

xout3tn1 rise_x ck4p out3_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout3tp1 rise_x ck4n out3_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xout3i1n out3_mb out3_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master inverter, 2:1 for equal edges
xout3i1p out3_mb out3_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; master inverter, 2:1 for equal edges
xout3k1a out3_k1p out3_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout3k1b out3_m ck4p out3_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout3k1c out3_m ck4n out3_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout3k1d out3_k1n out3_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout3tn2 out3_mb ck4n out3_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout3tp2 out3_mb ck4p out3_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xout3i2n out3_x out3_s vss vss sg13_lv_nmos w=0.3u l=0.13u ; slave inverter, 2:1 for equal edges
xout3i2p out3_x out3_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave inverter, 2:1 for equal edges
xout3k2a out3_k2p out3_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout3k2b out3_s ck4n out3_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xout3k2c out3_s ck4p out3_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout3k2d out3_k2n out3_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xout3on q3 out3_s vss vss sg13_lv_nmos w=0.6u l=0.13u ; output drive for the route to the logic
xout3op q3 out3_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; output drive for the route to the logic
cq3 q3 vss 20f ; wire load estimate

.ends cmos_demux4
