TEAL deserialiser timing bench (L1 and L2 cml_demux windows)

* Source delays of the first point. At typ the D0 source then changes at the
* reference sampler's own instant and the L2 source sits mid-window.
* scripts/deser.tcl sets both again for every later point.
.param td1=820p td3=770p

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Bench replicas of the bias block: an ideal current into one unit device,
* buffered by a VCVS, stand in for vbn and vbm.
ibn vcc rbn 250u
xqbn rbn rbn ebn 0 npn13G2 Nx=1 selft=0
xrbn ebn 0 0 rppd w=1e-6 l=2.855e-6
ebn vbn 0 rbn 0 1
ibm vcc rbm 50u
xmbm rbm rbm 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
ebm vbm 0 rbm 0 1

* 5 GHz I clock, a sine at data level from a 200 ohm source like the
* oscillator output
vc5p c5p 0 sin({vcc-0.15} 0.2 5g 0 0 0)
vc5n c5n 0 sin({vcc-0.15} 0.2 5g 0 0 180)
rc5p c5p c5pr 200
rc5n c5n c5nr 200
xb5 c5pr c5nr ck5p ck5n vbn vcc 0 clk_buf

* Reference sampler and edge latch on the I clock: their output crossings are
* the real instants where D0 and E1 change. Alternating bits make both toggle
* on every rising edge. The sampler input moves at the falling clock edge and
* the latch input in the middle of the low phase, while the latch is opaque.
vrp rp 0 pulse({vcc-0.3} {vcc} 100p 20p 20p 180p 400p)
vrn rn 0 pulse({vcc} {vcc-0.3} 100p 20p 20p 180p 400p)
rrp rp rpr 240
rrn rn rnr 240
xsref rpr rnr ck5p ck5n srp srn vbm vcc 0 sampler
vlp lp 0 pulse({vcc-0.3} {vcc} 150p 20p 20p 180p 400p)
vln ln 0 pulse({vcc} {vcc-0.3} 150p 20p 20p 180p 400p)
rlp lp lpr 240
rln ln lnr 240
xlref lpr lnr ck5p ck5n lrp lrn vbm vcc 0 cml_latch

* divide to 2.5 GHz, I and Q back at clock level
xdiv1 ck5p ck5n d1ip d1in d1qp d1qn vbm vcc 0 cml_div2
xbi d1ip d1in ck2ip ck2in vbn vcc 0 clk_buf_slow
xbq d1qp d1qn ck2qp ck2qn vbn vcc 0 clk_buf_slow

* divide to 1.25 GHz from the I phase
xdiv2 ck2ip ck2in d2ip d2in d2qp d2qn vbm vcc 0 cml_div2
xb4 d2ip d2in ck4p ck4n vbn vcc 0 clk_buf_slow
cl4p d2ip 0 10f
cl4n d2in 0 10f

* swept 5 Gb/s sources, 240 ohm like a sampler output, 40 ps ramps
vs1p s1p 0 pwl(0p {vcc-0.3} 180p {vcc-0.3} 220p {vcc} 580p {vcc} 620p {vcc-0.3} 780p {vcc-0.3} 820p {vcc} 980p {vcc} 1020p {vcc-0.3} 1180p {vcc-0.3} 1220p {vcc} 1380p {vcc} 1420p {vcc-0.3} 1580p {vcc-0.3} 1620p {vcc} 2980p {vcc} 3020p {vcc-0.3} 4180p {vcc-0.3} 4220p {vcc} 4380p {vcc} 4420p {vcc-0.3} 5380p {vcc-0.3} 5420p {vcc} 5780p {vcc} 5820p {vcc-0.3} 6580p {vcc-0.3} 6620p {vcc} 6780p {vcc} 6820p {vcc-0.3} 6980p {vcc-0.3} 7020p {vcc} 7180p {vcc} 7220p {vcc-0.3} 7780p {vcc-0.3} 7820p {vcc} 8580p {vcc} 8620p {vcc-0.3} 8980p {vcc-0.3} 9020p {vcc} 9180p {vcc} 9220p {vcc-0.3} 10800p {vcc-0.3}) td={td1}
vs1n s1n 0 pwl(0p {vcc} 180p {vcc} 220p {vcc-0.3} 580p {vcc-0.3} 620p {vcc} 780p {vcc} 820p {vcc-0.3} 980p {vcc-0.3} 1020p {vcc} 1180p {vcc} 1220p {vcc-0.3} 1380p {vcc-0.3} 1420p {vcc} 1580p {vcc} 1620p {vcc-0.3} 2980p {vcc-0.3} 3020p {vcc} 4180p {vcc} 4220p {vcc-0.3} 4380p {vcc-0.3} 4420p {vcc} 5380p {vcc} 5420p {vcc-0.3} 5780p {vcc-0.3} 5820p {vcc} 6580p {vcc} 6620p {vcc-0.3} 6780p {vcc-0.3} 6820p {vcc} 6980p {vcc} 7020p {vcc-0.3} 7180p {vcc-0.3} 7220p {vcc} 7780p {vcc} 7820p {vcc-0.3} 8580p {vcc-0.3} 8620p {vcc} 8980p {vcc} 9020p {vcc-0.3} 9180p {vcc-0.3} 9220p {vcc} 10800p {vcc}) td={td1}
vs2p s2p 0 pwl(0p {vcc-0.3} 180p {vcc-0.3} 220p {vcc} 380p {vcc} 420p {vcc-0.3} 580p {vcc-0.3} 620p {vcc} 780p {vcc} 820p {vcc-0.3} 980p {vcc-0.3} 1020p {vcc} 1180p {vcc} 1220p {vcc-0.3} 1380p {vcc-0.3} 1420p {vcc} 2780p {vcc} 2820p {vcc-0.3} 3980p {vcc-0.3} 4020p {vcc} 4180p {vcc} 4220p {vcc-0.3} 5180p {vcc-0.3} 5220p {vcc} 5580p {vcc} 5620p {vcc-0.3} 6380p {vcc-0.3} 6420p {vcc} 6580p {vcc} 6620p {vcc-0.3} 6780p {vcc-0.3} 6820p {vcc} 6980p {vcc} 7020p {vcc-0.3} 7580p {vcc-0.3} 7620p {vcc} 8380p {vcc} 8420p {vcc-0.3} 8780p {vcc-0.3} 8820p {vcc} 8980p {vcc} 9020p {vcc-0.3} 9580p {vcc-0.3} 9620p {vcc} 10800p {vcc}) td={td1+100p}
vs2n s2n 0 pwl(0p {vcc} 180p {vcc} 220p {vcc-0.3} 380p {vcc-0.3} 420p {vcc} 580p {vcc} 620p {vcc-0.3} 780p {vcc-0.3} 820p {vcc} 980p {vcc} 1020p {vcc-0.3} 1180p {vcc-0.3} 1220p {vcc} 1380p {vcc} 1420p {vcc-0.3} 2780p {vcc-0.3} 2820p {vcc} 3980p {vcc} 4020p {vcc-0.3} 4180p {vcc-0.3} 4220p {vcc} 5180p {vcc} 5220p {vcc-0.3} 5580p {vcc-0.3} 5620p {vcc} 6380p {vcc} 6420p {vcc-0.3} 6580p {vcc-0.3} 6620p {vcc} 6780p {vcc} 6820p {vcc-0.3} 6980p {vcc-0.3} 7020p {vcc} 7580p {vcc} 7620p {vcc-0.3} 8380p {vcc-0.3} 8420p {vcc} 8780p {vcc} 8820p {vcc-0.3} 8980p {vcc-0.3} 9020p {vcc} 9580p {vcc} 9620p {vcc-0.3} 10800p {vcc-0.3}) td={td1+100p}
rs1p s1p s1pr 240
rs1n s1n s1nr 240
rs2p s2p s2pr 240
rs2n s2n s2nr 240

* L1: D0 type on the 2.5 GHz I phase, D1 type on the Q phase
xl1d0 s1pr s1nr ck2ip ck2in l1ap l1an l1bp l1bn vbm vcc 0 cml_demux
xl1d1 s2pr s2nr ck2qp ck2qn m1ap m1an m1bp m1bn vbm vcc 0 cml_demux

* Stand-ins for the edge-stream L1 demuxes: 35 fF on each clock pin, the
* average input of a cml_demux clock pair seen in an ac run, and 20 fF on each
* reference output for the data input.
ce1p ck2ip 0 35f
ce1n ck2in 0 35f
ce0p ck2qp 0 35f
ce0n ck2qn 0 35f
csrp srp 0 20f
csrn srn 0 20f
clrp lrp 0 20f
clrn lrn 0 20f

* L2 behind each L1 output
xl2a l1ap l1an ck4p ck4n l2aap l2aan l2abp l2abn vbm vcc 0 cml_demux
xl2b l1bp l1bn ck4p ck4n l2bap l2ban l2bbp l2bbn vbm vcc 0 cml_demux
xl2c m1ap m1an ck4p ck4n l2cap l2can l2cbp l2cbn vbm vcc 0 cml_demux
xl2d m1bp m1bn ck4p ck4n l2dap l2dan l2dbp l2dbn vbm vcc 0 cml_demux

* swept 2.5 Gb/s source into one more L2, 600 ohm like a demux output
vs3p s3p 0 pwl(0p {vcc-0.3} 380p {vcc-0.3} 420p {vcc} 1980p {vcc} 2020p {vcc-0.3} 3180p {vcc-0.3} 3220p {vcc} 3580p {vcc} 3620p {vcc-0.3} 4380p {vcc-0.3} 4420p {vcc} 4780p {vcc} 4820p {vcc-0.3} 5580p {vcc-0.3} 5620p {vcc} 6380p {vcc} 6420p {vcc-0.3} 6780p {vcc-0.3} 6820p {vcc} 7580p {vcc} 7620p {vcc-0.3} 7980p {vcc-0.3} 8020p {vcc} 8380p {vcc} 8420p {vcc-0.3} 8780p {vcc-0.3} 8820p {vcc} 9580p {vcc} 9620p {vcc-0.3} 11000p {vcc-0.3}) td={td3}
vs3n s3n 0 pwl(0p {vcc} 380p {vcc} 420p {vcc-0.3} 1980p {vcc-0.3} 2020p {vcc} 3180p {vcc} 3220p {vcc-0.3} 3580p {vcc-0.3} 3620p {vcc} 4380p {vcc} 4420p {vcc-0.3} 4780p {vcc-0.3} 4820p {vcc} 5580p {vcc} 5620p {vcc-0.3} 6380p {vcc-0.3} 6420p {vcc} 6780p {vcc} 6820p {vcc-0.3} 7580p {vcc-0.3} 7620p {vcc} 7980p {vcc} 8020p {vcc-0.3} 8380p {vcc-0.3} 8420p {vcc} 8780p {vcc} 8820p {vcc-0.3} 9580p {vcc-0.3} 9620p {vcc} 11000p {vcc}) td={td3}
rs3p s3p s3pr 600
rs3n s3n s3nr 600
xl2s s3pr s3nr ck4p ck4n l2sap l2san l2sbp l2sbn vbm vcc 0 cml_demux

* Stand-in for the other three L2 demuxes on the 1.25 GHz clock.
cx4p ck4p 0 105f
cx4n ck4n 0 105f

* Stand-in for the cml2cmos inputs on the L2 outputs, 10 fF each.
cl2aap l2aap 0 10f
cl2aan l2aan 0 10f
cl2abp l2abp 0 10f
cl2abn l2abn 0 10f
cl2bap l2bap 0 10f
cl2ban l2ban 0 10f
cl2bbp l2bbp 0 10f
cl2bbn l2bbn 0 10f
cl2cap l2cap 0 10f
cl2can l2can 0 10f
cl2cbp l2cbp 0 10f
cl2cbn l2cbn 0 10f
cl2dap l2dap 0 10f
cl2dan l2dan 0 10f
cl2dbp l2dbp 0 10f
cl2dbn l2dbn 0 10f
cl2sap l2sap 0 10f
cl2san l2san 0 10f
cl2sbp l2sbp 0 10f
cl2sbn l2sbn 0 10f

* The shunt on every node and the 2.5 ps step keep the transient from stalling
* on the HBTs. A 10 ps step stalls near start-up, and a 5 ps step stalls at
* some delays that put a demux input transition within a few ps of its clock
* edge, which is where the window search places its points.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 2.5p 6n
wrdata deser_point v(s1pr)-v(s1nr) v(s2pr)-v(s2nr) v(s3pr)-v(s3nr) v(ck5p)-v(ck5n) v(ck2ip)-v(ck2in) v(ck2qp)-v(ck2qn) v(ck4p)-v(ck4n) v(srp)-v(srn) v(lrp)-v(lrn) v(l1ap)-v(l1an) v(l1bp)-v(l1bn) v(m1ap)-v(m1an) v(m1bp)-v(m1bn) v(l2sap)-v(l2san) v(l2sbp)-v(l2sbn) v(l2aap)-v(l2aan) v(l2abp)-v(l2abn) v(l2bap)-v(l2ban) v(l2bbp)-v(l2bbn) v(l2cap)-v(l2can) v(l2cbp)-v(l2cbn) v(l2dap)-v(l2dan) v(l2dbp)-v(l2dbn)
.endc

.end
