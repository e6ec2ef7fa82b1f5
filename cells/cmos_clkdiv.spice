* sg13_lv divider of the 1.25 GHz clock (625 and 312.5 MHz) for the CMOS deserialiser
.subckt cmos_clkdiv ck ck2 ck4 lane_clk rst vdd vss

* input buffer
xci1n ckn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on the cml2cmos inverter
xci1p ckn ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; light load on the cml2cmos inverter
xci2n ckp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u
xci2p ckp ckn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
cckn ckn vss 3f ; wire load estimate
cckp ckp vss 3f ; wire load estimate

* reset synchroniser
* The divider is released just after a rise of ck, a half period clear of its own edge.
* Every flop holds through an inverter and a pass gate on the opposite clock (f and g devices), so no
* node floats between two off devices. The MIMs on m and s and the minimum pass gates keep the charge
* of a closing gate within about 30 mV of the rail at ff and -40 C. Their top plates (PLUS) are on vss,
* as in cmos_demux4, to keep the kit's 55 mohm series resistor off the signal nodes.
xrin rstn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, static input
xrip rstn rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum, static input
xsync1tn1 vss ckn sync1_m vss sg13_lv_nmos w=0.15u l=0.13u
xsync1tp1 vss ckp sync1_m vdd sg13_lv_pmos w=0.15u l=0.13u
xsync1r1a sync1_mb sync1_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xsync1r1b sync1_mb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xsync1r1c sync1_nor rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync1r1d sync1_mb sync1_m sync1_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync1f1n sync1_fm sync1_mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xsync1f1p sync1_fm sync1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsync1g1n sync1_fm ckp sync1_m vss sg13_lv_nmos w=0.15u l=0.13u
xsync1g1p sync1_fm ckn sync1_m vdd sg13_lv_pmos w=0.15u l=0.13u
xcsync1_mb vss sync1_mb cap_cmim w=1.6e-6 l=1.6e-6 ; rst arrives with a sharp edge
xcsync1_fm vss sync1_fm cap_cmim w=1.14e-6 l=1.14e-6 ; light node, mb and x edges are sharp
xsync1tn2 sync1_mb ckp sync1_s vss sg13_lv_nmos w=0.15u l=0.13u
xsync1tp2 sync1_mb ckn sync1_s vdd sg13_lv_pmos w=0.15u l=0.13u
xsync1r2a sync1_x sync1_s sync1_nand vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync1r2b sync1_nand rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync1r2c sync1_x sync1_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync1r2d sync1_x rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync1f2n sync1_fs sync1_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xsync1f2p sync1_fs sync1_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsync1g2n sync1_fs ckn sync1_s vss sg13_lv_nmos w=0.15u l=0.13u
xsync1g2p sync1_fs ckp sync1_s vdd sg13_lv_pmos w=0.15u l=0.13u
xcsync1_fs vss sync1_fs cap_cmim w=1.14e-6 l=1.14e-6
xcsync1_m vss sync1_m cap_cmim w=2.0e-6 l=2.0e-6
xcsync1_s vss sync1_s cap_cmim w=2.0e-6 l=2.0e-6
xsync2tn1 sync1_x ckn sync2_m vss sg13_lv_nmos w=0.15u l=0.13u
xsync2tp1 sync1_x ckp sync2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xsync2r1a sync2_mb sync2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xsync2r1b sync2_mb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xsync2r1c sync2_nor rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync2r1d sync2_mb sync2_m sync2_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xsync2f1n sync2_fm sync2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xsync2f1p sync2_fm sync2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsync2g1n sync2_fm ckp sync2_m vss sg13_lv_nmos w=0.15u l=0.13u
xsync2g1p sync2_fm ckn sync2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xcsync2_mb vss sync2_mb cap_cmim w=1.6e-6 l=1.6e-6 ; rst arrives with a sharp edge
xcsync2_fm vss sync2_fm cap_cmim w=1.14e-6 l=1.14e-6
xsync2tn2 sync2_mb ckp sync2_s vss sg13_lv_nmos w=0.15u l=0.13u
xsync2tp2 sync2_mb ckn sync2_s vdd sg13_lv_pmos w=0.15u l=0.13u
xsync2r2a sync2_x sync2_s sync2_nand vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync2r2b sync2_nand rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ; slave nand, series pair doubled
xsync2r2c sync2_x sync2_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync2r2d sync2_x rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; slave nand, 2:1 for equal edges
xsync2f2n sync2_fs sync2_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xsync2f2p sync2_fs sync2_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsync2g2n sync2_fs ckn sync2_s vss sg13_lv_nmos w=0.15u l=0.13u
xsync2g2p sync2_fs ckp sync2_s vdd sg13_lv_pmos w=0.15u l=0.13u
xcsync2_fs vss sync2_fs cap_cmim w=1.14e-6 l=1.14e-6
xcsync2_m vss sync2_m cap_cmim w=2.0e-6 l=2.0e-6
xcsync2_s vss sync2_s cap_cmim w=2.0e-6 l=2.0e-6
xhin holdn sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, static during operation
xhip holdn sync2_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum, static during operation

* ck2 toggles on the fall of ck
* The pin ck serves as the complement clock to save one stage of delay before the samplers.
* The master reads the slave through its feedback inverter (div2_fs), a driven node.
xdiv2tn1 div2_fs ck div2_m vss sg13_lv_nmos w=0.15u l=0.13u
xdiv2tp1 div2_fs ckn div2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xdiv2r1a div2_mb div2_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xdiv2r1b div2_mb sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xdiv2r1c div2_nor sync2_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv2r1d div2_mb div2_m div2_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv2f1n div2_fm div2_mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xdiv2f1p div2_fm div2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdiv2g1n div2_fm ckn div2_m vss sg13_lv_nmos w=0.15u l=0.13u
xdiv2g1p div2_fm ck div2_m vdd sg13_lv_pmos w=0.15u l=0.13u
xcdiv2_fm vss div2_fm cap_cmim w=1.14e-6 l=1.14e-6
xdiv2tn2 div2_mb ckn div2_s vss sg13_lv_nmos w=0.15u l=0.13u
xdiv2tp2 div2_mb ck div2_s vdd sg13_lv_pmos w=0.15u l=0.13u
xdiv2r2a div2_x div2_s div2_nand vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2b div2_nand holdn vss vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2c div2_x div2_s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2r2d div2_x holdn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv2f2n div2_fs div2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives the master, in the toggle loop
xdiv2f2p div2_fs div2_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the master, in the toggle loop
xdiv2g2n div2_fs ck div2_s vss sg13_lv_nmos w=0.15u l=0.13u
xdiv2g2p div2_fs ckn div2_s vdd sg13_lv_pmos w=0.15u l=0.13u
xcdiv2_m vss div2_m cap_cmim w=1.8e-6 l=1.8e-6
xcdiv2_s vss div2_s cap_cmim w=1.14e-6 l=1.14e-6
xd2an q2n div2_x vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2ap q2n div2_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2bn q2p q2n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2bp q2p q2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcq2p vss q2p cap_cmim w=1.4e-6 l=1.4e-6 ; slows the edge that the div4 gates see

* ck4 toggles on the fall of the ck2 pin
xdiv4tn1 div4_fs q2n div4_m vss sg13_lv_nmos w=0.15u l=0.13u
xdiv4tp1 div4_fs q2p div4_m vdd sg13_lv_pmos w=0.15u l=0.13u
xdiv4r1a div4_mb div4_m vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, input side
xdiv4r1b div4_mb sync2_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; master nor, set side
xdiv4r1c div4_nor sync2_x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv4r1d div4_mb div4_m div4_nor vdd sg13_lv_pmos w=1.2u l=0.13u ; master nor, series pair doubled
xdiv4f1n div4_fm div4_mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xdiv4f1p div4_fm div4_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdiv4g1n div4_fm q2p div4_m vss sg13_lv_nmos w=0.15u l=0.13u
xdiv4g1p div4_fm q2n div4_m vdd sg13_lv_pmos w=0.15u l=0.13u
xcdiv4_fm vss div4_fm cap_cmim w=1.14e-6 l=1.14e-6
xdiv4tn2 div4_mb q2p div4_s vss sg13_lv_nmos w=0.15u l=0.13u
xdiv4tp2 div4_mb q2n div4_s vdd sg13_lv_pmos w=0.15u l=0.13u
xdiv4r2a div4_x div4_s div4_nand vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2b div4_nand holdn vss vss sg13_lv_nmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2c div4_x div4_s vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4r2d div4_x holdn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; divider output nand, drives a trunk
xdiv4f2n div4_fs div4_x vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives the master, in the toggle loop
xdiv4f2p div4_fs div4_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; drives the master, in the toggle loop
xdiv4g2n div4_fs q2n div4_s vss sg13_lv_nmos w=0.15u l=0.13u
xdiv4g2p div4_fs q2p div4_s vdd sg13_lv_pmos w=0.15u l=0.13u
xcdiv4_m vss div4_m cap_cmim w=1.8e-6 l=1.8e-6
xcdiv4_s vss div4_s cap_cmim w=1.14e-6 l=1.14e-6

* clock trunks
xck21n ck2_a div2_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xck21p ck2_a div2_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xck22n ck2_b ck2_a vss vss sg13_lv_nmos w=3.0u l=0.13u ; taper of three
xck22p ck2_b ck2_a vdd vdd sg13_lv_pmos w=6.0u l=0.13u ; taper of three
xck23n ck2 ck2_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; sixteen demux loads and the trunk
xck23p ck2 ck2_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; sixteen demux loads and the trunk
xck41n ck4_a div4_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xck41p ck4_a div4_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xck42n ck4_b ck4_a vss vss sg13_lv_nmos w=1.5u l=0.13u ; weak, slows the edge into the last stage
xck42p ck4_b ck4_a vdd vdd sg13_lv_pmos w=3.0u l=0.13u ; weak, slows the edge into the last stage
xck43n ck4 ck4_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; sixteen demux loads and the trunk
xck43p ck4 ck4_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; sixteen demux loads and the trunk
xlane_clk1n lane_clk_a div4_x vss vss sg13_lv_nmos w=1.0u l=0.13u ; taper of three
xlane_clk1p lane_clk_a div4_x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; taper of three
xlane_clk2n lane_clk_b lane_clk_a vss vss sg13_lv_nmos w=1.5u l=0.13u ; weak, as in the ck4 trunk
xlane_clk2p lane_clk_b lane_clk_a vdd vdd sg13_lv_pmos w=3.0u l=0.13u ; weak, as in the ck4 trunk
xlane_clk3n lane_clk lane_clk_b vss vss sg13_lv_nmos w=8.0u l=0.13u ; matched to the ck4 trunk
xlane_clk3p lane_clk lane_clk_b vdd vdd sg13_lv_pmos w=16.0u l=0.13u ; matched to the ck4 trunk
cck2 ck2 vss 80f ; wire load estimate
cck4 ck4 vss 80f ; wire load estimate
clane_clk lane_clk vss 40f ; wire load estimate

.ends cmos_clkdiv
