* sg13_lv divider of the 1.25 GHz clock (625 and 312.5 MHz) for the CMOS deserialiser
.subckt cmos_clkdiv ck ck2 ck4 lane_clk rst vdd vss

* input buffer
xci1n ckn ck vss vss sg13_lv_nmos w=1.0u l=0.13u ; fanout of one on the cml2cmos inverter, four flop clocks
xci1p ckn ck vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; fanout of one on the cml2cmos inverter, four flop clocks
xci2n ckp ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives the two synchroniser clocks
xci2p ckp ckn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; drives the two synchroniser clocks
cckn ckn vss 3f ; wire load estimate
cckp ckp vss 3f ; wire load estimate

* reset synchroniser
* The divider is released just after a rise of ck, a half period clear of its own edge.
xrin rstn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, static input
xrip rstn rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum, static input
xsync1tn1 vss ckn sync1_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsync1tp1 vss ckp sync1_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsync1r1a sync1_mb sync1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xsync1r1b sync1_mb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xsync1r1c sync1_nor rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync1r1d sync1_mb sync1_m sync1_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync1k1a sync1_k1p sync1_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync1k1b sync1_m ckn sync1_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync1k1c sync1_m ckp sync1_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync1k1d sync1_k1n sync1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync1tn2 sync1_mb ckp sync1_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsync1tp2 sync1_mb ckn sync1_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsync1r2a sync1_x sync1_s sync1_nand vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync1r2b sync1_nand rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync1r2c sync1_x sync1_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync1r2d sync1_x rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync1k2a sync1_k2p sync1_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync1k2b sync1_s ckp sync1_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync1k2c sync1_s ckn sync1_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync1k2d sync1_k2n sync1_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync2tn1 sync1_x ckn sync2_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsync2tp1 sync1_x ckp sync2_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xsync2r1a sync2_mb sync2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xsync2r1b sync2_mb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xsync2r1c sync2_nor rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync2r1d sync2_mb sync2_m sync2_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync2k1a sync2_k1p sync2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync2k1b sync2_m ckn sync2_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync2k1c sync2_m ckp sync2_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync2k1d sync2_k1n sync2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync2tn2 sync2_mb ckp sync2_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsync2tp2 sync2_mb ckn sync2_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xsync2r2a sync2_x sync2_s sync2_nand vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync2r2b sync2_nand rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync2r2c sync2_x sync2_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync2r2d sync2_x rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync2k2a sync2_k2p sync2_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync2k2b sync2_s ckp sync2_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xsync2k2c sync2_s ckn sync2_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xsync2k2d sync2_k2n sync2_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xhin holdn sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, static during operation
xhip holdn sync2_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum, static during operation

* ck2 toggles on the fall of ck
* The pin ck serves as the complement clock to save one stage of delay before the samplers.
xdiv2tn1 div2_s ck div2_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xdiv2tp1 div2_s ckn div2_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xdiv2r1a div2_mb div2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xdiv2r1b div2_mb sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xdiv2r1c div2_nor sync2_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv2r1d div2_mb div2_m div2_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv2k1a div2_k1p div2_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv2k1b div2_m ck div2_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv2k1c div2_m ckn div2_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv2k1d div2_k1n div2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv2tn2 div2_mb ckn div2_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xdiv2tp2 div2_mb ck div2_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xdiv2r2a div2_x div2_s div2_nand vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2b div2_nand holdn vss vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2c div2_x div2_s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2d div2_x holdn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2k2a div2_k2p div2_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv2k2b div2_s ckn div2_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv2k2c div2_s ck div2_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv2k2d div2_k2n div2_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xd2an q2n div2_x vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on the divider output
xd2ap q2n div2_x vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; light load on the divider output
xd2bn q2p q2n vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives one flop clock
xd2bp q2p q2n vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; drives one flop clock

* ck4 toggles on the fall of the ck2 pin
xdiv4tn1 div4_s q2n div4_m vss sg13_lv_nmos w=0.3u l=0.13u ; master pass gate, twice minimum
xdiv4tp1 div4_s q2p div4_m vdd sg13_lv_pmos w=0.3u l=0.13u ; master pass gate, twice minimum
xdiv4r1a div4_mb div4_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xdiv4r1b div4_mb sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xdiv4r1c div4_nor sync2_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv4r1d div4_mb div4_m div4_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv4k1a div4_k1p div4_mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv4k1b div4_m q2n div4_k1p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv4k1c div4_m q2p div4_k1n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv4k1d div4_k1n div4_mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv4tn2 div4_mb q2p div4_s vss sg13_lv_nmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xdiv4tp2 div4_mb q2n div4_s vdd sg13_lv_pmos w=0.3u l=0.13u ; slave pass gate, twice minimum
xdiv4r2a div4_x div4_s div4_nand vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2b div4_nand holdn vss vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2c div4_x div4_s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2d div4_x holdn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4k2a div4_k2p div4_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv4k2b div4_s q2p div4_k2p vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum keeper
xdiv4k2c div4_s q2n div4_k2n vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper
xdiv4k2d div4_k2n div4_x vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum keeper

* clock trunks
xck21n ck2_a div2_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xck21p ck2_a div2_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xck22n ck2_b ck2_a vss vss sg13_lv_nmos w=3.0u l=0.13u ; taper of three
xck22p ck2_b ck2_a vdd vdd sg13_lv_pmos w=6.0u l=0.13u ; taper of three
xck23n ck2 ck2_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; sixteen demux loads and the trunk
xck23p ck2 ck2_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; sixteen demux loads and the trunk
xck41n ck4_a div4_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xck41p ck4_a div4_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xck42n ck4_b ck4_a vss vss sg13_lv_nmos w=3.0u l=0.13u ; taper of three
xck42p ck4_b ck4_a vdd vdd sg13_lv_pmos w=6.0u l=0.13u ; taper of three
xck43n ck4 ck4_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; sixteen demux loads and the trunk
xck43p ck4 ck4_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; sixteen demux loads and the trunk
xlane_clk1n lane_clk_a div4_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xlane_clk1p lane_clk_a div4_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xlane_clk2n lane_clk_b lane_clk_a vss vss sg13_lv_nmos w=3.0u l=0.13u ; taper of three
xlane_clk2p lane_clk_b lane_clk_a vdd vdd sg13_lv_pmos w=6.0u l=0.13u ; taper of three
xlane_clk3n lane_clk lane_clk_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; matched to the ck4 trunk
xlane_clk3p lane_clk lane_clk_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; matched to the ck4 trunk
cck2 ck2 vss 80f ; wire load estimate
cck4 ck4 vss 80f ; wire load estimate
clane_clk lane_clk vss 40f ; wire load estimate

.ends cmos_clkdiv
