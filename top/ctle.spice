* two-stage CTLE between rx_term and the samplers
.subckt ctle inp inn outp outn vbias vcc vss
xstage1 inp inn midp midn vbias vcc vss ctle_stage
xstage2 midp midn outp outn vbias vcc vss ctle_stage
.ends ctle
