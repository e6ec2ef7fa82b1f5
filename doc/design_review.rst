Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported faults they could show. The table keeps each finding,
its severity, the fix that the design carries and the test or run that covers it. A finding whose
part is not built yet names the pending row that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counting lane_clk alone cannot set the frequency close enough for the bang-bang loop
       to capture (±1,600 ppm after a 2 µs count).
     - blocker
     - Phase lock to refclk after the band search, then switch the same loop filter to the
       data detector.
     - ``logic`` bench cases lock at +100 and -100 ppm, band out of range and the search
       residue sweep; ``model`` rows lock_time and phase_error at every corner, with the loop
       in Icarus around the model.
   * - R2
     - 16 bands of 3 % cannot cover 4.75 to 5.25 GHz from slow_hot to fast_cold.
     - blocker
     - 32 bands, step at most 2 %, ratio at least 1.75, fine range at least 4 %.
     - ``vco`` bench rows vco_low, vco_high, vco_gap at every corner.
   * - R3
     - A single-instance input pair gives about 11 mV offset at 3 sigma from the kit's
       HBT area mismatch alone.
     - blocker
     - Each sampler input transistor is four separate instances.
     - ``sampler`` bench, row sampler_offset (30 mismatch samples at typ).
   * - R4
     - Two follower shifts put the cml2cmos input at 0.23 to 0.8 V over the corners.
     - blocker
     - One follower and an rppd shift whose current comes from a replica loop in bias,
       holding 0.85 V ± 0.05 V.
     - ``cml2cmos`` bench rows at every corner.
   * - R5
     - The transistor lane has no loop, so its sampling phase and the coupling
       capacitors' charge are left to chance.
     - blocker
     - The lane script measures the period and I edges in an idle run and places the
       transmitter at the lock point; the PWL starts at 0 V differential.
     - ``lane`` bench figures sampling_offset_ui and sampling_drift_ui, and the recorded
       run with the transmitter shifted by 0.5 UI (``make lane-shift``).
   * - R6
     - Q leading I flips the phase detector's sign while every frequency row passes.
     - major
     - The lane records the edge lanes and counts edge samples that disagree with two equal
       neighbouring data bits; the vco bench prints the I-to-Q phase.
     - ``lane`` row edge_errors, ``vco`` figure iq_phase_deg.
   * - R7
     - One stream always changes within 25 to 50 ps of a divider edge, and a three-latch
       1:2 leaves only 300 of 400 ps valid.
     - major
     - Edge retiming latches, five-latch 1:2 stages, margins restated after aperture and
       skew.
     - ``deser`` bench rows at every corner, edge_errors and prbs_errors.
   * - R8
     - The dither budget left out the vote window and the DAC residual.
     - major
     - Six fractional bits and a first-order sigma-delta to fine[7:0], proportional step at
       most 60 ppm.
     - ``model`` rows phase_error and jitter_tolerance at every corner (SJ at 6, 7.8 and
       10 MHz, 72 identical digits at ±100 ppm), ``logic`` bench tracking cases.
   * - R9
     - sg13_lv DAC sinks and HBT sources past their voltage limits at 2.625 V and 105 °C.
     - major
     - npn13G2 common-base cascodes between sg13_lv devices and 2.5 V nodes, degenerated
       HBT sources.
     - ``stress`` rows hbt_soa and lv_overstress at 2.625 V, -40 and 105 °C, every process
       corner, with VCC rising before VDD.
   * - R10
     - A dead input can end in LOCKED, and flops in the lane_clk domain stay unknown if
       reset is released before the oscillator runs.
     - major
     - Transition count in the lock check, all-zero and all-one flags in the checker,
       asynchronous reset held until lane_clk has been counted.
     - ``logic`` bench cases with the input at 0, at 1, as 1010 and as random bits, a dead
       oscillator, and reset released 3 µs before lane_clk runs; ``make reset-test`` in
       Icarus fails on any unknown output.
   * - R11
     - The sampler headroom table put the clock high above the follower rule.
     - minor
     - The table follows the rule, and the sampler tail is an sg13_lv NMOS source.
     - ``lane`` rows prbs_errors and eye_height at slow_cold.

Second review
-------------

A second reading of the plan found four more cases. The oscillator cases were checked on the
schematic with the ``vco`` bench and hand runs of the clocking parent with its real loads; the
logic and model cases wait for those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A five-step band search can stop a whole band step from 5 GHz, and the 128-edge count
       adds 0.8 %, more than the fine code reaches from mid code.
     - blocker
     - The fine reach from mid code must exceed the worst band step plus the count error at
       every corner; the search must pick the nearer of the two neighbouring bands, and the
       lock test must sweep the residue. The search takes the nearer of the two bands.
       With the ring of T1 the vco bench measured 3.45 % (slow_hot) to 6.71 % against 3.0 %.
     - ``vco`` rows vco_fine_up and vco_fine_down at every corner; ``logic`` bench case
       sweeping the residue over a band step (0, 25, 50 and 75 %).
   * - S2
     - After a lock at -40 °C the port warms to 105 °C at a fixed band, and the frequency
       drifts past the fine range.
     - major
     - The ring's main tail sources run at 1.8 times the vbn unit's current density, so
       their current falls against the cross tails as the die warms and cancels the ring's
       own rise (``doc/notes/vco-temperature-slope.md``). At a fixed band and mid code the
       drift from -40 to 105 °C went from 2.66, 1.11 and 3.88 % (tt, ss, ff) to
       1.10, 0.91 and 1.66 %. With the 11.9 fF band bank and the fine DAC on its own
       reference it is 1.89, 1.29 and 2.94 %, against 2.90, 2.53 and 3.22 % of fine reach left
       after the search, so inside it at every process corner. Lock is held at a fixed band,
       with no band step in service.
     - ``make vco-temp`` (not in CI) on the schematic with the vco bench's loads, on
       634ba96's cells; ``make logic-temperature`` on those curves (logic rows below).
   * - S3
     - A dead input with opposite sampler offsets reads 1010…, passes a transition count and
       ends in LOCKED.
     - major
     - The lock check must also need equal neighbouring data bits with almost no differing
       edge sample; the logic bench must test dead inputs with opposite offsets and with
       random bits.
     - ``logic`` bench cases: dead input as 1010 from opposite sampler offsets, as random
       bits and held at 0, each FAILED with the no-signal reason.
   * - S4
     - The ring's own phase noise is left out of the phase budget and the loop model.
     - major
     - Estimate the phase noise at each corner from device noise, inject it as a random walk
       in the closed-loop model, and give it a share of the phase budget.
     - The ``model`` bench estimates the phase noise at each corner from the ring's measured
       stage current, swing and temperature (phase_noise_dbc_hz_1mhz) and the loop model
       injects it as a random walk of the period; it is in the phase_error and
       jitter_tolerance rows.

Third review
------------

The third review read the landed slice and ran parts of it. Cases T2, T3, T4, T7 and T10 bear
on the lane. Where a case is only partly closed, its open part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The ring's frequency follows VCC through the cross-coupled tail reference, about
       -680 ppm/mV at typ, so 1 mV of ripple at 10 MHz is worth 0.6 UI of phase.
     - blocker
     - The cross tails are vbn units like the main tails, on a filtered ring bias line, so the
       ratio of regeneration to main current no longer follows VCC; the DAC's current is copied
       into the cross tails' emitters through a PMOS mirror (``doc/notes/vco-vcc-pushing.md``,
       three attempts). The vco bench measured -1.9 to +0.3 ppm/mV over the four corners and the
       model bench -4.8 to -28 ppm/mV with the bias block moving too.
     - Project row vcc_pushing (-50 to 50 ppm/mV, vco bench, VCC moved 10 mV either way at mid
       code on the band nearest 5 GHz); the model bench measures the pushing at every corner
       and carries it with 1 mV of ripple at 10 MHz into phase_error, ber_estimate and
       jitter_tolerance.
   * - T2
     - The idle run corrected the fine code at a fixed 156 ppm a code and could end on a
       code it never measured; one failed map point ended the search.
     - major
     - The lane now runs on the codes that the logic finds in Icarus around the model, with
       the oscillator map measured in the slice's settled state, and the transmitter follows
       the rate measured at those codes. A map point that fails is taken at the next fine
       code, and every operating point tries three solver settings.
     - ``lane`` figures band, fine, logic_lock_us, map_ghz, oscillator_ghz and
       map_error_ppm at every corner.
   * - T3
     - The oscillator drifts for tens of nanoseconds after the start-up switches open,
       because the bias block settles to its state in the running slice.
     - major
     - A settle run with traffic gives every bias net and HBT thermal node its settled
       value, the map is taken again in that state, and the calibration and lane runs start
       from it. What still settles after that run is followed by the transmitter: the
       calibration run is as long as the lane run, and each lane bit is placed on its smoothed
       sampling instant. Map, calibration and lane share one time step
       (``doc/notes/lane-oscillator-settling.md``).
     - ``lane`` figures period_shift_ppm and sampling_drift_ui, project rows
       lane_period_shift and lane_sampling_drift.
   * - T4
     - Whole-slice runs stall after a NaN in the VBIC temperature limiting.
     - blocker
     - Self-heating off in every npn13G2, a 50 ps reset edge and a 4 ps maximum step
       (``doc/notes/lane-converter-timestep.md``). Self-heating was first taken off only in
       bias, cml2cmos, cml_demux and the clk_buf followers, but ngspice gives a device with
       ``selft=0`` the temperature rise of the self-heated device evaluated before it, which
       ran the bias block about 10 K hot in joint decks and lost the front end's operating
       point at slow_hot, so no deck mixes the two settings. A stalled calibration or lane run
       is made again with 10 % higher shunts at the same step, and only then are both repeated
       with 3 ps, because the ring's period follows the step by hundreds of ppm; a run that
       stalls after every measured point is kept. The cause of the NaN inside the model was not
       found.
     - ``tests/test_cells.py`` (every npn13G2 of the cells and benches has ``selft=0``);
       ``lane`` at every corner; the ``cml2cmos`` and ``model`` benches at slow_hot.
   * - T5
     - The stress bench ends 12 ns after power-up, so the biased slice at 2.625 V is never
       checked.
     - major
     - The stress bench makes two runs a corner and temperature at 2.625 V: the whole slice
       started as the lane starts, then 50 bits of PRBS7, judged from 3.1 ns; and a 2.6 µs
       power-up of the bias block with one of each tail and converter, VCC rising in 1 µs and
       VDD from 1.4 µs (``doc/notes/stress-bench.md``).
     - ``stress`` rows hbt_soa, lv_overstress and hbt_emitter, worst of both runs. The
       operating run found two faults: up to 7.2 mA per emitter in the followers of the
       1.25 GHz clock buffer, now 2.9 mA with two-emitter followers, and 1.58 V inside the
       stacked delay devices of cmos_demux4, mended by a demux without stacks (largest sg13_lv
       voltage 1.315 V, fast_cold at -40 °C).
   * - T6
     - Nothing tells the logic that bias is ready.
     - minor
     - bias has a ready output from six checks (vbm, vbn, the shift replica within its
       window, vref, VCC) that must hold for about 25 ns; the sequencer waits for it with a
       time-out and its own reason code. With a 1 ns ramp at slow_cold it still rises while
       the shift loop settles, so the datasheet asks for VCC first and ramps of 1 µs or
       slower (``doc/notes/bias-ready-early.md``).
     - ``benches/bias.sp`` at every corner (1 ns and 10 µs ramps); ``logic`` bench case
       bias never ready; pending row ``review3_bias_ready`` for the fast-ramp case.
   * - T7
     - A whole CI run took 306 CPU minutes.
     - major
     - The vco bench runs the map ends and the bands around the window, the deser bench
       bisects each window, the lane searches the alignment over one word. The stress bench
       no longer simulates each deck twice (a .meas card with a .control run did that), and
       the model bench runs its front end's analyses in decks of their own. The lane's settle run
       leaves out the CMOS deserialiser but for its input gates (a third of the CPU time), and a
       lane or calibration run that stalls after every point it is measured on is kept instead
       of being run again. Not met: the calibration run is as long as the lane run for T3 and
       must hold the whole slice, and a lane corner still takes about 50 CPU minutes.
     - The README's CPU table from the whole CI run.
   * - T8
     - rx_slice.sch is label pins with no wires, written by a script.
     - minor
     - rx_slice.sch is drawn in xschem as the block diagram with wires and buses; the
       generator is removed.
     - ``tests/test_schematic.py`` netlists the schematic and compares every instance's
       nets and the port order with ``tests/cases/rx_slice_connections.txt``.
   * - T9
     - The bias block uses sg13_hv devices where bias belongs on sg13_lv.
     - minor
     - Kept, and stated as a deviation in ``doc/notes/bias-design.md``: the mirrors that
       source current from VCC are PMOS, and an npn13G2 cannot cascode a device that sources
       current. The ring's new reference mirror is sg13_hv for the same reason.
     - The datasheet repeats the deviation.
   * - T10
     - The lane's pulse deck drove 175 ps at half height, not one UI.
     - minor
     - The pulse is one UI of 30 ps edges.
     - ``lane`` figure pulse_peak_mv, 196 mV at typ against 200 mV in the review's run.

Fourth review
-------------

The fourth review read the trained slice, ran the clocking parent at typ and drove the logic
around the project's model through mode changes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The I clock drives eight clock pairs (D0, D1, both edge latches, the first divider) and
       the Q clock four (E0, E1), so Q lagged I by 84.8 to 87.1 degrees at the sampler clock
       pins and the data samplers sat 0.016 to 0.029 UI off the bit centre, which the model,
       sampling at exact quarter periods, did not see.
     - major
     - A matched load on the Q buffer, two 36 fF MIMs in clk_load inside the clocking parent,
       with no added current. Clocking the first divider from Q would balance six pairs on
       each phase, but its 2.5 GHz edges then fall a quarter of the 5 GHz period from every
       stream transition, and the deserialiser bench gave L1 margins of 13 to 20 ps against
       40 (``doc/notes/clock-iq-balance.md``). The model bench measures the I-to-Q phase and
       the I duty error on its oscillator run and places the edge samples at that phase and
       the Ib data samples with that duty error.
     - Project row vco_iq_phase, now 88 to 92 degrees at the sampler clock pins: the ``vco``
       bench gave 90.03, 90.03, 90.78 and 90.05 degrees at typ, slow_hot, slow_cold and
       fast_cold. The ``deser`` bench, whose clocking did not change, kept l1_margin_ps at 62.9
       to 68.9 and l2_margin_ps at 107.4 to 117.9 with no chain error at every corner. The
       ``model`` bench prints iq_phase_deg and i_duty_error and carries both into
       phase_error_ui (89.9 to 90.6 degrees, and 0.190 to 0.193 UI but 0.229 UI at slow_hot,
       over the four corners); ``tests/test_quadrature.py`` and ``tests/test_loop.py`` hold the
       measurement and the sample placement.
   * - U2
     - The ring's phase noise (about -84 dBc/Hz at 1 MHz at 7.4 mW) puts the phase error over
       0.2 UI, and closing it by ring current changes every size of vco_core, which must be
       settled before the core is drawn.
     - blocker
     - The ring runs at 3.7 times its power with the same swing and frequency plan: 2.7 mA main
       and 3.0 mA cross tails a stage, 54 ohm loads, four-emitter pairs (0.74 mA an emitter at
       most, ff and 2.625 V), 211 fF fixed and 11 fF unit caps, band switches 3.7 times wider
       and 5:1 fine-tune copies. The model's estimate went from -84.35 to -89.77 dBc/Hz at typ,
       and the phase error, 0.185 to 0.232 UI over the four corners before, is 0.152 to 0.168
       UI. The clocking parent's VCC current rose from 8.19 to 16.44 mA at typ (band 14, fine
       128), about 2.1 pJ/bit. The deserialiser's three clock buffers went from 2.5 to 1.5 mA each
       (clk_buf_slow, 0.7 pJ/bit), and the lane at typ drew 18.68 pJ/bit in the whole local run
       of b088a79.
       Still open: a seeded transient-noise run of the clocking parent reads -78.0 dBc/Hz
       (-82.5 with only the sources the estimate counts), and with those figures the loop
       gives 0.317 and 0.246 UI at typ, so the row holds only on the estimate.
     - ``vco`` bench and ``model`` bench at the four corners (phase_noise_dbc_hz_1mhz and
       the phase_error row); ``make ring-noise`` (not in CI) checks the model's noise
       estimate against a seeded transient-noise run of the clocking parent; pending row
       ``ring_noise_check``.
   * - U4
     - The simulated ring's frequency follows the maximum time step (-452 ppm at 4 ps against
       0.5 ps at typ) and moves -734 ppm with an ngspice reset, more than the lane's ±100 ppm
       and 0.05 UI rows, and the calibration run's smoothed instants made the transmitter
       follow whatever the ring did.
     - major
     - One whole-slice run a corner. The bench transmitter launches each PRBS7 bit from an I
       clock crossing at the sampler clock pins, after a fixed retiming delay that puts the
       model's lock point on a crossing a whole number of unit intervals later, so the
       simulator's frequency error cancels (``doc/notes/lane-clocked-transmitter.md``). The
       settle, map and calibration runs are gone. The lane's rows judge bits, edges, eye, energy
       and the model's agreement; the ring's wander through 72 identical digits moved to the
       ``cid`` bench (U5), whose row replaces lane_period_shift and lane_sampling_drift.
     - ``lane`` bench at the four corners, which prints the retiming delay, the launch jitter and
       the sampling offset against the lock points; ``make lane-shift`` for the half-UI shift
       of R5; ``tests/test_lane.py`` holds the read-back of the sent bits.
   * - U5
     - The fine DAC takes its gate bias from the shared vbm line unfiltered (1 mV on vbm moved
       the ring +319 to +1,054 ppm at typ), and no bench measures the ring's drift through 72
       identical digits, whose share of the phase budget is 278 ppm (0.02 UI over 72 UI).
     - major
     - The bias block sources 70 µA (output idac), 28/100 of a unit replica's current on vbn,
       into a 255-cell diode in vco_dac, whose gate reaches the cells through 36 kΩ of rhigh
       and 29.4 pF of MIM with the cells' own gate, 1.46 to 2.63 µs over the corners. vbm no
       longer reaches the ring (``doc/notes/vco-dac-reference.md``). A first copy of the
       current straight off the IREF mirror made every whole-slice transient more than twice
       as slow (``doc/notes/dac-reference-lane-slowdown.md``). The ``cid`` bench sends 72
       identical digits inside PRBS7 through the transmitter, channel, termination and CTLE
       into the samplers, with the clocking parent and its clock loads on the real bias block
       at a 1 ps step, measures the ring's phase against a line fitted over the pattern before
       the run (``doc/notes/ring-identical-digits.md``), and measures how far vbn and the DAC's
       gate line move within the run: +0.0103 mV and -0.000254 mV at typ. Each pushing limit
       is 278 ppm over that move.
     - Project rows cid_drift (±0.02 UI) at typ, -0.0072 UI (-0.0183 UI at slow_hot and
       -0.0128 UI at slow_cold by ``make cid``); vbn_pushing (±27,000 ppm/mV),
       dac_ref_pushing (±1,090,000 ppm/mV) and vcc_pushing on the ``vco`` bench, -260 to
       -945 ppm/mV on vbn and +245 to +528 ppm/mV on the DAC's gate line over the four
       corners; vcc_pushing_bias on the ``model`` bench, with the bias block's own share,
       -13.4 to +3.8 ppm/mV; the ``lane`` at the four corners with the reference in the slice
       (signoff sim of each bench on commit 03ad847).

   * - U6
     - cw1 to cw4 in vco_core carry the route to the clock buffers, which no extracted view
       of the core will hold.
     - minor
     - vco_core keeps 12 fF a ring node for its own wiring and 3 fF on itune. The clocking
       parent carries 6 fF on each ring-to-buffer net and 5 fF on the DAC's itune route.
     - ``vco`` bench at the four corners, on the parent with both estimates.

Fifth review
------------

The fifth review read the plan as changed for U1 to U6 and worked cases from the as-built
files. No simulation was run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - A band step in service cannot be re-centred by anything the band search measures, so
       the ring's drift over temperature at a fixed band must stay inside the fine reach left
       after the search; at tt and 2.5 V it drifted 3.8 % from -40 to 105 °C.
     - blocker
     - No band step in service. The ring's main sources run at 1.8 times the unit's current
       density, so their current falls a little as the die warms and offsets the ring's own
       speed-up (``doc/notes/vco-temperature-slope.md``). The drift at mid code on a fixed band
       is 1.14, 0.88 and 1.79 % (tt, ss, ff) on the 11.9 fF band bank against 1.44, 1.09 and
       1.81 % left after the search. The logic's integrator tracks it (S2 below).
     - ``make vco-temp`` (not in CI) on tt, ss and ff at -40, 25 and 105 °C; the logic bench's
       temperature_ramp case and ``make logic-temperature`` on the model with those curves.
   * - V3
     - A reference filtered over 1 µs is still rising through the band search and the
       reference lock.
     - major
     - The filter resistor is shorted by an NMOS switch (with a half-size dummy) on
       dac_bypass, which the sequencer drives high from reset until the settle state ends. The
       first settle after reset lasts until bias_ready has been high for 320 refclk cycles
       (2.05 µs), so a wake at power-up locks about 1.5 µs later. Opening the bypass costs the
       gate leakage's drop across the resistor, which builds up with the filter's time
       constant, plus 2 to 40 µV of switch charge: -0.12 to -0.48 mV over the corners in the
       model bench, and from +0.56 to -1.24 mV at 2.625 V, -40 and 105 °C in the stress bench's
       power-up run, where at the slow process corners the line is still charging when the
       bypass opens. The model bench turns its residual into the ring's offset at the opening
       (+53 to +249 ppm) and the model's ring settles from it with the measured time constant
       (``doc/notes/vco-dac-reference.md``).
     - ``stress`` power-up run with vco_dac on the bias block and the bypass opening at the end
       of the first settle (dac_ref_step_mv, dac_ref_residual_mv, dac_ref_tau_us); the
       ``model`` bench's run of the DAC alone at its corner (dac_ref_tau_us,
       dac_ref_residual_mv, dac_ref_residual_ppm) feeding its loop; logic bench cases
       dac_reference_power_up and dac_reference_power_up_falling; ``make reset-test`` checks
       dac_bypass against lane_rst.

   * - V4
     - The ring at 3.7 times its power adds 2.0 pJ/bit, and a dummy latch load that balances I
       and Q would cost another 1.25 pJ/bit, which with the one measured cut of the demux tree
       (it broke the L2 margin at fast_cold) leaves about 19.1 pJ/bit against the 20 pJ/bit row.
     - major
     - I and Q are balanced by clk_load, two 36 fF MIMs on the Q buffer, with no current (U1).
       The energy for the ring came from the deserialiser's three clock buffers, which run at
       1.5 mA instead of 2.5 mA as clk_buf_slow (``doc/notes/deser-clock-buffers.md``), 0.71
       pJ/bit, and the demux latches were left as they were. The energy table in the README
       was restated from the lane at typ.
     - Row energy at typ on the ``lane`` bench, with the energy of each block group printed
       beside it (18.68 pJ/bit in the whole local run of b088a79); rows deser_l1_margin and
       deser_l2_margin on the ``deser`` bench at the four corners; pending row ``energy_plan``
       for the demux tree's share.
   * - V5
     - With today's benches CI needs 215 to 261 CPU minutes before the layout and the flow,
       and a lane corner that stalls and retries takes 45 to 55 minutes of one core.
     - major
     - The lane is one whole-slice run a corner at a 5 ps step (U4). The stall at 27.6 ns did
       not appear in the one-run lane at any corner; a stall is retried once with other
       shunts and a second one fails the bench with the run's name. The 72-digit run is at typ
       alone in CI, its slow corners and the temperature span are make targets. The model's
       oscillator points and loop simulations run three at a time, its front end takes the
       transient operating point first, and the start-up switches open at 2 ns, so a lane
       corner's block runs take about 3 minutes instead of 6 to 9 (``doc/notes/ci-time.md``).
     - The README's CPU table of every bench, corner and fault, from the whole CI run of
       081a655: 33.9 minutes on 8 cores and 219 CPU minutes; pending row ``ci_time`` for the
       30 minutes and 200 CPU minutes aimed at.


Logic through mode changes
--------------------------

These rows carry the logic's side of U3, V1, V6 and S2 after the lock monitor, the wake and
refclk handling and the model's temperature and reference terms (``rtl/README.md``,
``doc/notes/logic-bench.md``). The bench figures are from ``make logic`` on commit 24c175b,
31 cases, all passing, on the model with the logic bench's typical parameters. On commit
3a362e9, with the model bench's map at typ and its DAC reference in those parameters and edge
lane 31 in the deserialiser's order, 32 cases all passed (figures in
``doc/notes/logic-bench.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U3
     - LOCKED was never checked again, a falling wake and a missing refclk were ignored, a
       wake during the band search let the next training take the old search's band, and the
       reference and lock checks passed a loop several hundred ppm off that slipped with 804
       wrong bits in 20,000.
     - blocker
     - A lock monitor in LOCKED that starts a new training from the band search, or ends in
       FAILED with "lost lock" (reason 8) after the relocks. Either edge of wake returns every
       state to IDLE with the loops off and stops the band search, which also stops whenever
       the sequencer leaves it. The reference check needs the fine code off its rails, both
       signs of the reference detector and the window's lane_clk count within 2 of twice its
       refclk cycles; the lock check adds the same count, the rails, the net vote and at most
       one equal neighbour in 256 with a differing edge sample.
     - Logic bench cases wake_each_state, wake_glitch_band, input_lost_noise,
       input_lost_quiet, step_plus_300ppm, band_far_reference, band_far_data, and
       ``make reset-test`` through the same mode changes. The 3 % slip of band_far_data had
       passed the first monitor's lock check (``doc/notes/logic-fast-slip.md``).
   * - V1
     - A monitor that counts PRBS7 checker flags leaves LOCKED on any traffic that is not PRBS7
       and on 72 identical digits.
     - blocker
     - The monitor judges back-to-back check windows on the fine code pinned at a rail (4
       windows), the net Alexander vote (48 of 64 words, 4 windows) and slipping edges or
       lane_clk count (2 windows), plus a 5,120-cycle refclk window of lane_clk counts that
       loses lock at 3 counts (300 ppm always, 195 ppm never). A window with too few
       transitions only sets the quiet bit. PRBS errors count only with the test-mode bit,
       off at reset.
     - random_cid72_monitor (random bits and three 72-digit runs held LOCKED, 0 errors),
       prbs_test_mode_clean, input_lost_quiet (held, quiet), step_plus_300ppm (frequency
       window ends the second lock, FAILED with reason 8). A vote-change sign that lost lock
       under 6 MHz jitter was dropped (``doc/notes/logic-vote-runs.md``), and the window read
       2 counts low until fixed (``doc/notes/logic-frequency-window.md``).
   * - V6
     - With refclk absent at wake the refclk reset synchroniser never releases, the divider
       stays held and a watchdog on lane_clk never counts.
     - major
     - lane_rst and the watchdog follow the port reset and wake alone. The watchdog counts
       64 lane_clk cycles without a refclk beat, forces FAILED with reason 7 on the ports and
       in the status, holds the lane domains so the loops stop at mid code, and register reads
       are combinational, so the status reads without refclk.
     - refclk_absent_at_wake (reason 7 read 1.5 µs after wake, flag after 0.23 µs),
       refclk_stop_reference, refclk_stop_locked (relock 7.2 µs after a new wake), and the
       reset test with refclk stopped and absent.
   * - S2
     - (logic side) The ring drifts at a fixed band over temperature, and lock must hold with
       no band step in service.
     - major
     - The integrator tracks the drift. The model's ring carries the drift of ``make vco-temp``
       as a parabola through -40, 25 and 105 °C for tt, ss and ff.
     - temperature_ramp in CI (ff curve, -40 to -34 °C at 0.2 °C/µs, about 100 ppm/µs, 0
       errors in 300,032 bits on 634ba96); ``make logic-temperature`` (not in CI), -40 to
       105 °C and back at 0.25 °C/µs on the tt, ss and ff curves of the fine DAC's own
       reference, 0 wrong bits in 11.6 million each, peak phase error 0.087 to 0.093 UI, on
       the typical map only (``doc/notes/logic-temperature-span.md``, run on 634ba96).
   * - W1
     - rx_bbpd read edge lane 31 as the edge after its lane word, not before, so every data
       lock check read slipping.
     - blocker
     - Pairing in the deserialiser's order, which the model's lanes carry.
     - Logic bench, 32 cases; ``model`` lock_time, four corners.
