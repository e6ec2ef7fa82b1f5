* TEAL deserialiser: CML 1:2 tree, converters and CMOS 1:4 stages
.subckt deser d0p d0n d1p d1n e0p e0n e1p e1n ckp ckn rst lane_clk data0 data1 data2 data3 data4
+ data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18
+ data19 data20 data21 data22 data23 data24 data25 data26 data27 data28 data29 data30 data31 edge0
+ edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ edge16 edge17 edge18 edge19 edge20 edge21 edge22 edge23 edge24 edge25 edge26 edge27 edge28 edge29
+ edge30 edge31 vbn vbm vshift vcc vdd vss

* Bit numbering. D0 samples on the rising 5 GHz I edge and D1 on the falling
* one. The edge latches leave every edge bit in the time slot of the data bit
* that follows it, so E0 lines up with D1 and E1 with D0. We number the bits
* so that each 1.25 GHz cycle carries data 8r to 8r+7.
*
* L1 output   data offset   edge offset
* D0 a        0             -
* D1 a        1             -
* D0 b        2             -
* D1 b        3             -
* E0 a        -             0
* E1 b        -             1
* E0 b        -             2
* E1 a        -             3, one L1 cycle late
*
* Each L2 adds 0 on its a output and 4 on its b output. The E1 a output's L2
* a output therefore carries edge 7 of the previous cycle, the edge between
* the previous cycle's data 7 and this cycle's data 0.

* 5 GHz to 2.5 GHz, I and Q back at clock level
xdiv1 ckp ckn c2ip c2in c2qp c2qn vbm vcc vss cml_div2
xbuf2i c2ip c2in k2ip k2in vbn vcc vss clk_buf_slow
xbuf2q c2qp c2qn k2qp k2qn vbn vcc vss clk_buf_slow

* L1
* The 2.5 GHz I phase changes after falling 5 GHz edges, so it meets D0 and E1
* in mid-bit. The Q phase does the same for D1 and E0.
xl1d0 d0p d0n k2ip k2in d0ap d0an d0bp d0bn vbm vcc vss cml_demux
xl1e1 e1p e1n k2ip k2in e1ap e1an e1bp e1bn vbm vcc vss cml_demux
xl1d1 d1p d1n k2qp k2qn d1ap d1an d1bp d1bn vbm vcc vss cml_demux
xl1e0 e0p e0n k2qp k2qn e0ap e0an e0bp e0bn vbm vcc vss cml_demux

* 2.5 GHz to 1.25 GHz
* Clocked from the I phase and buffered from ip, the 1.25 GHz edges fall
* between the D0 type and D1 type L1 output transitions.
xdiv2 k2ip k2in c4ip c4in c4qp c4qn vbm vcc vss cml_div2
xbuf4 c4ip c4in k4p k4n vbn vcc vss clk_buf_slow

* L2, output nets named by stream offset
xl2d0a d0ap d0an k4p k4n ds0p ds0n ds4p ds4n vbm vcc vss cml_demux
xl2d1a d1ap d1an k4p k4n ds1p ds1n ds5p ds5n vbm vcc vss cml_demux
xl2d0b d0bp d0bn k4p k4n ds2p ds2n ds6p ds6n vbm vcc vss cml_demux
xl2d1b d1bp d1bn k4p k4n ds3p ds3n ds7p ds7n vbm vcc vss cml_demux
xl2e0a e0ap e0an k4p k4n es0p es0n es4p es4n vbm vcc vss cml_demux
xl2e1b e1bp e1bn k4p k4n es1p es1n es5p es5n vbm vcc vss cml_demux
xl2e0b e0bp e0bn k4p k4n es2p es2n es6p es6n vbm vcc vss cml_demux
xl2e1a e1ap e1an k4p k4n es7p es7n es3p es3n vbm vcc vss cml_demux

* CML to CMOS
* The clock converter takes the same div2 output as xbuf4, so the CMOS clock
* rises with the 1.25 GHz clock that launches every L2 output.
xcvd0 ds0p ds0n ds0 vshift vbn vcc vdd vss cml2cmos
xcvd1 ds1p ds1n ds1 vshift vbn vcc vdd vss cml2cmos
xcvd2 ds2p ds2n ds2 vshift vbn vcc vdd vss cml2cmos
xcvd3 ds3p ds3n ds3 vshift vbn vcc vdd vss cml2cmos
xcvd4 ds4p ds4n ds4 vshift vbn vcc vdd vss cml2cmos
xcvd5 ds5p ds5n ds5 vshift vbn vcc vdd vss cml2cmos
xcvd6 ds6p ds6n ds6 vshift vbn vcc vdd vss cml2cmos
xcvd7 ds7p ds7n ds7 vshift vbn vcc vdd vss cml2cmos
xcve0 es0p es0n es0 vshift vbn vcc vdd vss cml2cmos
xcve1 es1p es1n es1 vshift vbn vcc vdd vss cml2cmos
xcve2 es2p es2n es2 vshift vbn vcc vdd vss cml2cmos
xcve3 es3p es3n es3 vshift vbn vcc vdd vss cml2cmos
xcve4 es4p es4n es4 vshift vbn vcc vdd vss cml2cmos
xcve5 es5p es5n es5 vshift vbn vcc vdd vss cml2cmos
xcve6 es6p es6n es6 vshift vbn vcc vdd vss cml2cmos
xcve7 es7p es7n es7 vshift vbn vcc vdd vss cml2cmos
xcvck c4ip c4in ck125 vshift vbn vcc vdd vss cml2cmos

* CMOS clock divider
xckdiv ck125 ck2 ck4 lane_clk rst vdd vss cmos_clkdiv

* CMOS 1:4, lane s + 8 j takes q j of stream s
xdmd0 ds0 ck2 ck4 data24 data16 data8 data0 vdd vss cmos_demux4
xdmd1 ds1 ck2 ck4 data25 data17 data9 data1 vdd vss cmos_demux4
xdmd2 ds2 ck2 ck4 data26 data18 data10 data2 vdd vss cmos_demux4
xdmd3 ds3 ck2 ck4 data27 data19 data11 data3 vdd vss cmos_demux4
xdmd4 ds4 ck2 ck4 data28 data20 data12 data4 vdd vss cmos_demux4
xdmd5 ds5 ck2 ck4 data29 data21 data13 data5 vdd vss cmos_demux4
xdmd6 ds6 ck2 ck4 data30 data22 data14 data6 vdd vss cmos_demux4
xdmd7 ds7 ck2 ck4 data31 data23 data15 data7 vdd vss cmos_demux4

* Edge stream 7 is one 1.25 GHz cycle late, so its q0 holds the previous
* word's edge 31 and q1 to q3 hold edges 7, 15 and 23.
xdme0 es0 ck2 ck4 edge24 edge16 edge8 edge0 vdd vss cmos_demux4
xdme1 es1 ck2 ck4 edge25 edge17 edge9 edge1 vdd vss cmos_demux4
xdme2 es2 ck2 ck4 edge26 edge18 edge10 edge2 vdd vss cmos_demux4
xdme3 es3 ck2 ck4 edge27 edge19 edge11 edge3 vdd vss cmos_demux4
xdme4 es4 ck2 ck4 edge28 edge20 edge12 edge4 vdd vss cmos_demux4
xdme5 es5 ck2 ck4 edge29 edge21 edge13 edge5 vdd vss cmos_demux4
xdme6 es6 ck2 ck4 edge30 edge22 edge14 edge6 vdd vss cmos_demux4
xdme7 es7 ck2 ck4 edge23 edge15 edge7 edge31 vdd vss cmos_demux4

.ends deser
