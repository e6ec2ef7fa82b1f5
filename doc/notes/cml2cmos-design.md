# cml2cmos

The converter takes a data-level CML pair (high at VCC, low at VCC - 0.3 V) and gives a 0/VDD CMOS output. Each side has an npn13G2 follower and then an rppd shift (2.5 kohm, a 40 uA vbn pull-down at the tap, 3.7 kohm) down to the shifted node. The current through the shift comes from an sg13_lv NMOS whose gate is vshift, and the replica loop in bias sets vshift so that the shifted mid-level is 0.85 V at every corner. A 96 fF MIM across each shift passes the edges straight through, so the RC of the shift resistors does not set the delay.

The shift sources are 4u/2u, the same device as the replica source in bias. The length keeps vshift between 0.61 and 0.92 V over the corners, which is the range where the shift loop amplifier still has gain (cml2cmos-shift-range.md).

The shifted pair drives a 4u/0.25u sg13_lv NMOS pair with about 40 uA of tail at typ. Its tail device also hangs on vshift, at half the shift source width and the same length. Both halves have 1.5u/0.18u PMOS diode loads. The ip half is mirrored straight onto o1 and the in half reaches o1 through an NMOS mirror, so o1 is pulled up and down by equal currents and the duty cycle holds at the slow corners. Two inverters restore full swing and drive the cmos_demux4 or cmos_clkdiv input.

Most of the delay is o1 slewing from one rail to the inverter threshold, and it only starts once dp and dn have crossed. The pair and the mirrors are therefore kept small, since their drains and gates are the load on dp, dn and o1. The diodes must still drop little enough that the pair stays saturated at the hot corners with VDD at 1.14 V (cml2cmos-narrow-mirrors.md).

| Port | Connection |
|---|---|
| ip, in | L2 cml_demux output or cml_div2 output, data level |
| out | 0/VDD, same polarity as ip |
| vshift | vshift from bias |
| vbias | vbn from bias (follower pull-downs) |
| vcc, vdd, vss | supplies |

The shifted nodes never carry more than about 1 V. Because vshift is made from VCC alone, the shift sources stay on when VCC comes up before VDD, and the NMOS pair gates stay near 0.85 V with their drains at 0.

## Results

benches/cml2cmos.sp through signoff, schematic with wire-load estimates. The locked corners ran with `signoff sim signoff/teal.toml cml2cmos --corner C` and the crossed corners (crossed-corners.md) with `signoff sim benches/crossed.toml cml2cmos --corner C`. The real L2 cml_demux drives the converter, and it is loaded by the real cmos_demux4. The L1 output and the clock into the demux are bench stand-ins (600 ohm loads switched by 0.5 mA, 30 ps edges, with npn followers for the clock level). The pattern is 1010 at 1.25 Gb/s at the converter input. The two demux latches that hold at t = 0 start from a set state, without which the bench found no operating point at slow_hot (cml2cmos-bench-held-latches.md).

| Corner | mid_v (V) | tail_room_v (V) | duty_pct (%) | delay_ps (ps) | VCC current (uA) | VDD current (uA) |
|---|---|---|---|---|---|---|
| typ | 0.867 | 0.380 | 49.8 | 387 | 269.2 | 95.0 |
| slow_hot | 0.852 | 0.354 | 49.9 | 510 | 234.3 | 78.3 |
| slow_cold | 0.855 | 0.332 | 51.0 | 547 | 198.9 | 67.1 |
| fast_cold | 0.881 | 0.414 | 49.7 | 304 | 315.7 | 115.0 |
| ss_bcs_cold | 0.878 | 0.313 | 50.9 | 480 | 236.0 | 80.0 |
| ff_wcs_hot | 0.826 | 0.438 | 48.7 | 425 | 238.1 | 85.7 |
| ff_bcs_hot | 0.861 | 0.429 | 48.2 | 401 | 284.4 | 103.1 |
| slow_hot_vcc_high | 0.880 | 0.335 | 50.0 | 463 | 292.7 | 93.3 |
| fast_cold_vcc_low | 0.861 | 0.433 | 49.2 | 384 | 239.7 | 87.6 |
| sf_cold | 0.847 | 0.372 | 49.6 | 496 | 200.4 | 68.7 |

The delay is that of the worse edge. At typ the converter draws 269.2 uA from VCC and 95.0 uA from VDD, against 271.7 and 97.9 uA before the resizing.

The converter mid-level differs from the replica level by the L2 demux swing. It sits 21 mV above the replica at fast_cold (bcs rppd, smaller swing) and 21 mV below it at ff_wcs_hot (wcs rppd and fast tails, larger swing). The loop itself leaves the replica 4 mV low at ff_wcs_hot and 15 mV high at slow_hot_vcc_high, where vshift is furthest from the amplifier's own level. The delay is common to the data and the clock converters, which are the same cell at the same corner, so it shifts data and clock together. What eats timing margin is the duty cycle of the clock converter and the spread between instances.

The lane, the stress bench, the deserialiser timing benches and a mismatch run of the converter have not been run with these sizes. The 1.5u/0.18u mirrors have about half the gate area of the 2u/0.25u ones, so they match worse, and the duty figures above are without mismatch.

## Rows

| Row | Figure | Limits | Reason |
|---|---|---|---|
| cml2cmos_mid | cml2cmos.mid_v | 0.8 to 0.9 V | the NMOS pair needs the mid-level held at 0.85 V plus or minus 0.05 V at every corner |
| cml2cmos_tail_room | cml2cmos.tail_room_v | at least 0.2 V | the tail NMOS must stay in saturation through a crossing |
| cml2cmos_duty | cml2cmos.duty_pct | 45 to 55 % | 5 % of the 800 ps clock period is 40 ps of the 250 ps left each side after the 150 ps margin |
| cml2cmos_delay | cml2cmos.delay_ps | at most 650 ps | the delay cancels between the data and clock converters, but a 15 % spread between instances must fit in the 100 ps that remains after duty, sampling aperture and clock skew |
