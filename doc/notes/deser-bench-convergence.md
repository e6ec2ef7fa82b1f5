# Deserialiser bench: transient stalls at start-up

The deserialiser timing bench stopped with "Timestep too small" at some phase
steps and corners, either at the initial timepoint (on the vbn replica HBT) or
within the first nanosecond (on the clk_buf input pair or the reference
sampler). The operating point itself converged, but ngspice reported that the
HBT temperature limiting function had received NaN while it searched for it.
Gear integration and a larger transient iteration limit did not help.

We did not pin the cause down further. The stalls are numerical and point at
the self-heating nodes of the npn13G2 model, since no node voltage was out of
range. We added `.option rshunt=1e12` to the deck. A 10 ps maximum step brought the
stalls back, and 5 ps held through the 20-step sweeps at typ and slow_cold. The
window search that replaced the sweep probes delays just after the L1 switch,
where 5 ps stalled again (td1 of 930 to 932.5 ps at typ), so the maximum step
is now 2.5 ps. With it, 25 points with td1 from 924 to 936 ps ran at typ.
