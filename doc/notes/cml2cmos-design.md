# cml2cmos

The converter takes a data-level CML pair (high at VCC, low at VCC - 0.3 V) and gives a 0/VDD CMOS output. Each side has an npn13G2 follower and then an rppd shift (2.5 kohm, a 40 uA vbn pull-down at the tap, 3.7 kohm) down to the shifted node. The current through the shift comes from an sg13_lv NMOS whose gate is vshift, and the replica loop in bias sets vshift so that the shifted mid-level is 0.85 V at every corner. A 96 fF MIM across each shift passes the edges straight through, so the RC of the shift resistors does not set the delay.

The shifted pair drives an 8u/0.25u sg13_lv NMOS pair with about 40 uA of tail at typ. Its tail device also hangs on vshift, at half the shift source width. Both halves have PMOS diode loads. The ip half is mirrored straight onto o1 and the in half reaches o1 through an NMOS mirror, so o1 is pulled up and down by equal currents and the duty cycle holds at the slow corners. Two inverters restore full swing and drive the cmos_demux4 or cmos_clkdiv input.

| Port | Connection |
|---|---|
| ip, in | L2 cml_demux output or cml_div2 output, data level |
| out | 0/VDD, same polarity as ip |
| vshift | vshift from bias |
| vbias | vbn from bias (follower pull-downs) |
| vcc, vdd, vss | supplies |

The shifted nodes never carry more than about 1 V. Because vshift is made from VCC alone, the shift sources stay on when VCC comes up before VDD, and the NMOS pair gates stay near 0.85 V with their drains at 0.

## Results

benches/cml2cmos.sp through signoff (`signoff sim build/work/bias/bias.toml cml2cmos`), schematic with wire-load estimates. The real L2 cml_demux drives the converter, and it is loaded by the real cmos_demux4. The L1 output and the clock into the demux are bench stand-ins (600 ohm loads switched by 0.5 mA, 30 ps edges, with npn followers for the clock level). The pattern is 1010 at 1.25 Gb/s at the converter input.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| mid_v (V) | 0.863 | 0.848 | 0.856 | 0.876 |
| tail_room_v (V) | 0.414 | 0.382 | 0.380 | 0.452 |
| duty_pct (%) | 49.9 | 50.2 | 51.3 | 49.8 |
| delay_ps, worse edge (ps) | 467 | 598 | 664 | 372 |
| VCC current (uA) | 272 | 236 | 200 | 319 |
| VDD current (uA) | 97.5 | 83.5 | 67.7 | 116.7 |

The converter mid-level sits 0 to 25 mV above the replica level that benches/bias.sp reports (0 at slow_hot, 24 mV at fast_cold). We have not traced that difference yet. The delay is common to the data and the clock converters, which are the same cell at the same corner, so it shifts data and clock together. What eats timing margin is the duty cycle of the clock converter and the spread between instances.

## Proposed rows

| Row | Figure | Limits | Reason |
|---|---|---|---|
| cml2cmos_mid | cml2cmos.mid_v | 0.8 to 0.9 V | the NMOS pair needs the mid-level held at 0.85 V plus or minus 0.05 V at every corner |
| cml2cmos_tail_room | cml2cmos.tail_room_v | at least 0.2 V | the tail NMOS must stay in saturation through a crossing |
| cml2cmos_duty | cml2cmos.duty_pct | 45 to 55 % | 5 % of the 800 ps clock period is 40 ps of the 250 ps left each side after the 150 ps margin |
| cml2cmos_delay | cml2cmos.delay_ps | at most 650 ps | the delay cancels between the data and clock converters, but a 15 % spread between instances must fit in the 100 ps that remains after duty, sampling aperture and clock skew |

The delay row is not met at slow_cold (664 ps). A version with 1u/0.13u mirrors ran by hand at 372 ps (typ) and 570 ps (slow_cold), with the slow_cold duty cycle at 54.3 %, so there is room to trade duty margin for speed.
