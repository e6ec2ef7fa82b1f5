* Matched clock load for the Q clock buffer
.subckt clk_load ckp ckn vss

* The I clock buffer also drives both edge latches and the first divider, four
* clock pairs that the Q buffer does not see. Two MIMs give the Q buffer the same
* delay without drawing current. Their top plates (PLUS) sit on vss, as in
* cmos_demux4, so the kit's series resistor does not hang on the clock node.
xc1 vss ckp cap_cmim w=4.85e-6 l=4.85e-6   ; 36 fF, sets Q 90.0 deg behind I at typ, band 15 mid code
xc2 vss ckn cap_cmim w=4.85e-6 l=4.85e-6   ; matched to xc1

.ends clk_load
