# Oscillator frequency follows VCC

## What failed
The reference of the cross-coupled tails was fed from VCC through 1.87 kohm (xr9 in the old
vco_core), so the regeneration current, and with it the ring, followed VCC. A run of the
clocking parent at typ gave 5.034 GHz at VCC = 2.49 V and 4.966 GHz at 2.51 V (band 13, fine
103), about -680 ppm/mV. A hand run of the vco bench's pushing point on the old core (band 14,
fine 128, typ) gave 5.00485 and 4.93744 GHz with VCC 10 mV down and up, -678 ppm/mV, and the
model bench measured -452 (slow_hot) to -856 (fast_cold) ppm/mV in the whole CI run of fdab4ff.

## Fix
The cross tails are now vbn units like the main tails (Nx=3, 240 ohm against 267 ohm), and
all four tails hang on a ring bias line of their own, vring, which is vbn behind 1 kohm and
0.5 pF. The frequency is set by the ratio of regeneration to main current, and that ratio no
longer depends on VCC.

The DAC can't pull current out of a reference diode any more, because there is none. It
draws its current through an sg13_hv PMOS diode at itune, and two copies of that diode (4:3)
source current into the emitter of each cross tail. The tail's emitter resistor fixes its
emitter current, so whatever the copy brings in is taken off the cross pair. A higher fine
code therefore still leaves less regeneration current and a faster ring. One hold unit on
vring (ten times the unit's emitter resistor, 26 uA at typ) keeps the PMOS diode conducting at
fine code 0, so itune does not float up towards VCC. The ports of vco_core and
vco_dac are as they were, and top/clocking.spice is unchanged.

At typ the ring now draws 0.82 mA in each cross tail and 0.74 mA in each main tail, and the
tails' base current drops about 4 mV across the 1 kohm of vring (12 mV at slow_hot). The
clocking parent takes 8.21 mA from VCC at band 14, fine 128, against 8.86 mA with the old
core, because the 0.75 mA reference branch is gone.

The DAC is unchanged. A DAC whose cells copy a 256-cell diode on a vbm unit was part of the
first attempt, for fine reach at slow_hot. With the 4:3 copies the fine reach at slow_hot is
3.48 % up and 3.45 % down without it. Attempt 2 also traced its lost operating point to the
DAC's long cells under a PMOS-fed node, so we left the DAC alone.

The three faults of the earlier attempts, as they stand now:

- Ripple on vbn. With the old core the ring moved by +4,294 ppm per mV of vbn, through its
  main tails alone. With both tail sets on vring the two shifts largely cancel and the ring
  moves by -711 ppm per mV of vbn (hand runs at typ, band 14, fine 128, vbn 1 mV either way).
  The 1 kohm and 0.5 pF also filter what vbn carries above about 320 MHz.
- Vce. Every tail keeps its 400 ohm relief and the hold unit has 10 kohm. In operating points
  of the clocking parent at ff, 2.625 V, band 14, fine codes 0 and 255, at -40 and 105 C, the
  largest Vce in the core and DAC was 1.39 V (hold unit, 105 C, fine 0), then 1.31 V (DAC
  cascode) and 1.29 V (cross tails). With the hold unit taken out, itune rose to 2.27 V at
  fine code 0 and the DAC cascode reached 1.64 to 1.68 V, past the kit's 1.6 V. The stress
  bench at fast_cold found no HBT past its safe operating area at either temperature, in the
  operating run or at power-up.
- Operating point. Every point of the vco bench at the four corners found its operating point
  with no start values, and so did the oscillator point of the model bench at typ, slow_cold
  and fast_cold. slow_cold solves less easily than before, though. In the lane at slow_cold
  the first solver setting (rshunt = 1e10) failed on both operating points of the clocking
  parent with its loads and on every map point, and the second (gmin = 1e-11 S) solved each
  of them. An earlier lane run at slow_cold with the old core needed no second setting. The
  model bench's pushing point at slow_cold (VCC up) also needed its second setting.

## Attempts
1. Reference fed from one vbn unit through a 3:1 sg13_hv PMOS mirror on VCC into the old
   reference diode, DAC cells copying a 256-cell diode through an sg13_lv mirror on VDD
   (commit 0df2f51). The vco bench met every row: pushing -21.9 (typ), -16.6 (slow_hot),
   -44.7 (slow_cold) and -27.4 (fast_cold) ppm/mV, fine reach 3.11 % at slow_hot. In the
   slice the clocking parent found no operating point at slow_hot and slow_cold, the
   reference unit and both cross tails sat at 2.0 to 2.3 V Vce through the stress bench's
   operating run, and the lane sampled 0.28 UI early with 11 errors in 320 bits at typ.
2. The same mirror with a 1 kohm and 0.3 pF filter on its vbn unit and 800 ohm of relief
   (hand runs). Pushing was -17.9 ppm/mV at typ, but two faults of attempt 1 came back. The
   operating point failed at slow_cold with all four solver settings of the model bench
   (NaN everywhere). A start value on itune fixed slow_cold and then failed at typ with vbn
   1 mV up. Replacing the DAC's long cells by a resistor, or the mirror by an ideal source,
   made it converge, so the failing combination is the DAC cells under a node that only a
   PMOS current feeds. The stress failure is a slew. The mirror's gates (about 5 pF of
   2 um hv PMOS) ride up to VCC less a threshold with a 1 ns supply ramp, and the 250 uA
   unit then needs about 20 ns to pull them down, so itune and the cross tails stay off
   and over 1.6 V for the whole judged part of the stress run.
3. The design above, with the figures below. The DAC's cells again sit under an itune that
   only a PMOS diode feeds, but the hold unit keeps current in that diode at every code and
   the mirror is 0.5 um long, and every operating point tried converged.

## Results
Schematic with wire-load estimates, the real clock loads and bench replicas of vbn and vbm,
`signoff sim signoff/teal.toml vco --corner C` on this design. The pushing is taken at mid
code on the centre band with every VCC node of the bench 10 mV down and up. CPU is the user
time of the whole bench run.

| Corner | vcc_pushing (ppm/mV) | Centre band | fine_up / fine_down (%) | low / high (GHz) | iq_phase (deg) | start (ns) | VCC current (mA) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typ | -0.69 | 14 | 4.78 / 4.68 | 3.616 / 7.150 | 86.1 | 0.70 | 8.16 to 8.26 | 6.5 |
| slow_hot | +0.30 | 7 | 3.48 / 3.45 | 3.155 / 6.038 | 84.8 | 1.27 | 8.09 to 8.18 | 4.9 |
| slow_cold | -1.93 | 5 | 5.85 / 5.67 | 2.937 / 6.240 | 86.0 | 0.57 | 8.12 to 8.22 | 6.1 |
| fast_cold | -1.56 | 22 | 6.71 / 6.43 | 4.153 / 8.476 | 87.0 | 0.41 | 8.21 to 8.31 | 6.7 |

No corner has a gap in 4.75 to 5.25 GHz. The regeneration current no longer follows the
corners, so the map moves with them more than before (low 2.94 to 4.15 GHz against 3.34 to
3.74 GHz), and the fine range, which follows the DAC's long cells, is wider at the cold
corners. More bands reach the window, and the bench runs 31 to 33 points a corner instead of
25 to 27, which with the two pushing points is most of the extra CPU. A point costs no more
than before (five 5.5 ns pushing transients by hand took 54 s of CPU on the new core and 62 s
on the old one), and the old core's bench took 5.2 CPU minutes for its 27 points at typ
in a run beside these.

The vco bench holds vbn and vbm fixed. The model bench moves them as the bias block moves
with VCC, and `signoff sim signoff/teal.toml model --corner C` gave:

| Corner | osc_pushing_ppm_mv | phase_error_ui | ber | jtol_uipp |
|---|---|---|---|---|
| typ | -5.90 | 0.253 | 2.2e-81 | 0.35 |
| slow_cold | -28.1 | 0.249 | 4.0e-32 | 0.20 |
| fast_cold | -4.83 | 0.209 | 1e-300 | 0.35 |

The model's front end still fails at slow_hot for another reason, so that corner has no
model figures. phase_error is still above 0.2 UI (0.334 to 0.360 with the old core). The
supply ripple's share is now small, and most of what is left is the ring's own noise, which
the note on the phase budget covers.

`signoff sim signoff/teal.toml stress --corner fast_cold` (2.625 V): soa_devices 0 at -40 and
105 C in the operating run and at power-up, hbt_ie_max_ma 2.78, lv_max_v 1.59 (-40 C) and
1.46 V (105 C) at sg13_lv devices of the CMOS demultiplexer, outside the clocking parent.

## Runs
`signoff sim signoff/teal.toml vco --corner C` at the four corners, `... model --corner C`
at typ, slow_cold and fast_cold, and `... stress --corner fast_cold`, on this design. Hand
runs of the vco bench deck at typ, band 14, fine 128 on the old and the new core (VCC 10 mV
and vbn 1 mV either way), and operating points of the same deck at ff, 2.625 V, -40 and
105 C, band 14, fine 0 and 255. `signoff sim signoff/teal.toml lane --corner slow_cold` was
stopped during its calibration run, after the operating points and the map.
`signoff sim signoff/teal.toml lane --corner typ` on this design met every lane row: 0 errors
in 288 bits, 0 edge errors, sampling offset 0.033 UI and drift 0.047 UI (against 0.05),
line rate 10.0035 GBd, eye 279 mV, 17.48 pJ/bit, model agreement 8.5 % (77 CPU minutes).
