* TEAL board trace, 100 ohm differential RLGC ladder with skin and dielectric loss

* Series arm of one section
* The four R||L skin branches have corners at 0.1, 0.4, 1.6 and 6.4 GHz and
* resistances rising as sqrt(f), which gives a causal sqrt(f) resistance with its
* internal inductance. k=0.5 makes the half arm at each end of the ladder.
.subckt channel_series a b k=1
r0 a n1 {k*0.667}
l0 n1 n2 {k*0.569n}
r1 n2 n3 {k*0.830}
l1 n2 n3 {k*1.320n}
r2 n3 n4 {k*1.659}
l2 n3 n4 {k*0.660n}
r3 n4 n5 {k*3.319}
l3 n4 n5 {k*0.330n}
r4 n5 b {k*6.637}
l4 n5 b {k*0.165n}
.ends channel_series

* Shunt arm of one section
* Four series R-C branches (corners 0.3, 1.2, 4.8 and 19.2 GHz) give a
* conductance rising about as f. They also hold most of the line capacitance,
* because the ladder is short for its loss and needs that to stay near 50 ohm.
.subckt channel_shunt a ref
c0 a ref 26f
rd1 a d1 2260
cd1 d1 ref 0.2348p
rd2 a d2 565.0
cd2 d2 ref 0.2348p
rd3 a d3 141.2
cd3 d3 ref 0.2348p
rd4 a d4 35.31
cd4 d4 ref 0.2348p
.ends channel_shunt

* One 50 ohm side
* Six sections hold all of the loss in about 70 ps, and a lossless T line puts
* back the bulk delay. rel=10 keeps the T line from forcing small time steps.
.subckt channel_side in out
xs0 in m1 channel_series k=0.5
xp1 m1 0 channel_shunt
xs1 m1 m2 channel_series
xp2 m2 0 channel_shunt
xs2 m2 m3 channel_series
xp3 m3 0 channel_shunt
xs3 m3 m4 channel_series
xp4 m4 0 channel_shunt
xs4 m4 m5 channel_series
xp5 m5 0 channel_shunt
xs5 m5 m6 channel_series
xp6 m6 0 channel_shunt
xs6 m6 lossy channel_series k=0.5
t1 lossy 0 out 0 z0=50 td=300p rel=10
.ends channel_side

* Uncoupled pair
.subckt channel inp inn outp outn
xsidep inp outp channel_side
xsiden inn outn channel_side
.ends channel
