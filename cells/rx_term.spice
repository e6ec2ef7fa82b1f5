* Receiver termination, 100 ohm differential with a decoupled centre tap
.subckt rx_term inp inn vcm vss
xr1 inp vcm vss rppd w=10e-6 l=1.655e-6    ; 50 ohm at typ, 10 um wide so the contacts stay near 14 % of it and width error is small
xr2 inn vcm vss rppd w=10e-6 l=1.655e-6    ; same geometry as xr1 so the halves match
xc1 vcm vss cap_cmim w=51e-6 l=51e-6       ; 3.9 pF keeps the centre tap under 10 ohm at 5 GHz against pair imbalance
.ends rx_term
