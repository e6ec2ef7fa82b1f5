# Logic bench and the closed loop

The logic bench runs rx_logic in Icarus and closes its loops around the Python environment of
model/loop.py through cocotb. Every lane_clk cycle the environment advances the oscillator by
16 periods at the band and fine codes that the logic drives, computes the sampler input at the
32 data and 32 edge instants from the pulse response, adds noise and the sampler offsets,
decides the bits and drives them onto the lanes at the next falling edge of lane_clk. Edge lane
31 carries the previous cycle's last edge sample, as the deserialiser delivers it
(doc/notes/deser-timing.md). refclk runs at 156.25 MHz throughout, and lane_clk only runs
while lane_rst is low and the oscillator is alive. The parameter file is
tests/cases/logic_params.json, written by tests/logic/make_params.py from the typical-corner
figures of the CTLE and vco benches (the file says which). Its supply ripple is zero
(doc/notes/logic-supply-ripple.md gives the reason and the effect).

`make logic` (or `python3 tests/logic/run.py` from the project root) prints one line per case,
then `failures = N` and `cases = N`. A case that fails is counted and listed with its reasons.
The bench exits non-zero only when it cannot run: cocotb or Icarus missing, the RTL or the
parameter file missing or garbled, or a case without a result.

## Checks

Every case fails on any unknown output (x or z) after the port reset has been released, and on
an exception in its run. A lock case must reach LOCKED within the specification's 10 µs from
wake. It is then tracked from 10 to 12.5 µs after the start of its run, and must stay LOCKED with no wrong data decision against the sent bits,
every word equal to two consecutive lane cycles of data, a peak phase error below 0.2 UI and,
where the pattern is pure PRBS7, no error in rx_prbs_check. The plain lock cases must also
recover the data's frequency within 60 ppm (least-squares fit of the lane_clk edges). A
dead-input, dead-oscillator or bias case must end FAILED with its reason and never LOCKED. The
out-of-range case must have run the band search three times (one try and two retries).

The mode-change cases change the input, wake or refclk at a state of the sequencer or at a time
after lock, and each has its rule in tests/logic/run.py.

| Rule | Passes when |
|---|---|
| stay | LOCKED within 10 µs, never left to the end, the tracking checks above |
| quiet | LOCKED never left, and the status read 2.5 µs after the input stopped shows locked and quiet |
| lose | LOCKED first, left within the stated time of the change, and FAILED at the end with one of the stated reasons |
| refclk | the status read 1 µs after refclk stopped, with refclk still stopped, shows failed with reason 7 and not locked, register 19 shows the watchdog flag and fine sits at 128; where stated, a new wake after refclk returns locks within 10 µs |
| absent | the status read 1.5 µs after wake with refclk never started shows failed with reason 7, and so does the reason port |
| wake | each wake low for 0.4 µs finds, 0.3 µs into it, the sequencer idle, the band search stopped, the loops off, fine at 128, lane_rst and dac_bypass high and locked low; every training that reaches the band search starts its own search; the last wake locks within 10 µs, with no FAILED |
| caught | the stated check fails at least once (a pause follows it); then either FAILED with the stated reason and never LOCKED, or LOCKED only after the failed check and held with the tracking checks |

The register write that clears the PRBS counter at lock runs beside the loop. When the loop
waited for it, lane_clk stopped for a refclk cycle, the first frequency window of the lock
monitor read about three counts low and the first run of `make logic-temperature` lost lock
32.8 µs after lock at every corner. That was the bench, not the logic.

A case can write registers before wake. The bench waits four refclk cycles after the port
reset before it writes, because the refclk domain leaves reset two cycles after rst_n and a
write before that is lost. Without the wait, gain sweeps on the model changed nothing but the
timing of the runs.

## Model terms

The model's ring carries the drift over temperature and the DAC reference's settling
(model/loop.py). The temperature term is the parabola through the ring's frequencies at -40, 25
and 105 °C at a fixed band and mid code from `make vco-temp` (doc/notes/vco-temperature-slope.md),
one curve each for tt, ss and ff, as a ratio to 25 °C that scales the whole map. With the fine
DAC on its own reference its slope is 409, 316 and 509 ppm/°C at -40 °C and -149, -208 and
-103 ppm/°C at 105 °C (tt, ss, ff). The
reference term comes from the model bench at typ: after the bypass opens the DAC's gate line
falls by the cells' leakage drop with a time constant of 1.77 µs, so the ring starts 144 ppm
above its final frequency when the first settle ends, 2.05 µs after bias_ready, and slows
towards it. The model bench passes its own corner's figures to the loop (1.46 to 2.63 µs and
53 to 249 ppm over the corners). dac_reference_power_up keeps a reference that settles from
below (200 ppm, 1.5 µs), and dac_reference_power_up_falling one from above at the slow end
(200 ppm, 2.6 µs). A parameter file without these entries, such as the model bench's,
gives the ring without them.

## Results

Run of `python3 tests/logic/run.py --workers 4` on commit 3a362e9, Icarus 13.0, cocotb 2.1.0,
from the model with the logic bench's parameters: 32 cases, `failures = 0`, in 213 CPU seconds
(66 s of wall clock). Its summary lines give the figures in the table below, except the status
words and the causes of the failed checks, which that line does not print and which come from
the run on commit 923e47f. The typical map is the model bench's at typ, whose fine codes reach
6.4 % down and 6.3 % up from mid code on band 14. The map before it came from an older vco
bench run with half that reach, and on it a 4.5 % step after the search was beyond the fine
reach; band_far_reference now takes the reach from the map and adds 1.5 % (an 8.0 % step).

| Case | Input | Result |
|---|---|---|
| lock_plus_100ppm | PRBS7, +100 ppm | LOCKED 8.92 µs, 0 errors in 24,992 bits, 0.058 UI, +101 ppm |
| lock_minus_100ppm | PRBS7, -100 ppm | LOCKED 8.92 µs, 0 errors in 24,992 bits, 0.054 UI, -100 ppm |
| cid72_plus_100ppm | PRBS7 with three runs of 72 identical digits, +100 ppm | LOCKED 8.92 µs, 0 errors, 0.053 UI |
| sj_7p8mhz_015uipp | 0.15 UIpp SJ at 7.8 MHz, +100 ppm | LOCKED 8.92 µs, 0 errors, 0.145 UI |
| sj_10mhz_015uipp | 0.15 UIpp SJ at 10 MHz, -100 ppm | LOCKED 8.92 µs, 0 errors, 0.136 UI |
| band_out_of_range | map 1.4 times too fast | FAILED 9.10 µs, band out of range after 3 searches |
| fine_out_of_reach | 5 GHz half a band step off, 5 % of the fine reach | FAILED 11.48 µs, reference lock time-out |
| dead_input_1010 | 0 V, offsets +5, -5, +5, -5 mV | FAILED 16.52 µs, no signal |
| dead_input_random | 0 V, no offsets, 1.23 mV noise | FAILED 16.51 µs, no signal |
| dead_input_zero | 0 V, all offsets -5 mV | FAILED 16.51 µs, no signal |
| dead_oscillator | no lane_clk | FAILED 2.97 µs, oscillator dead |
| bias_not_ready | bias_ready never high | FAILED 2.07 µs, bias not ready |
| reset_before_lane_clk | wake 3 µs after the port reset | LOCKED 8.92 µs, no unknown output |
| band_residue_00pct to 75pct | 5 GHz at 0, 25, 50 and 75 % of the step from band 14 to 13 | LOCKED 8.48 to 8.93 µs, bands 14, 14, 13, 13 |
| random_cid72_monitor | random bits (not PRBS7) with three runs of 72 identical digits after lock, +100 ppm | LOCKED 8.92 µs and held to 13 µs, 0 errors in 35,008 bits, 0.064 UI |
| prbs_test_mode_clean | PRBS7 with the monitor's PRBS test mode on | LOCKED 8.92 µs and held, 0 errors, 0 PRBS errors |
| dac_reference_power_up | wake and bias_ready at the port reset, reference time constant 1.5 µs, 200 ppm below at the bypass opening | LOCKED 8.74 µs, 0 errors in 29,984 bits, 0.061 UI, +100 ppm |
| dac_reference_power_up_falling | as dac_reference_power_up, 2.6 µs, 200 ppm above | LOCKED 8.31 µs, 0 errors in 29,984 bits, 0.047 UI, +100 ppm |
| input_lost_noise | input silent 1 µs after lock, random decisions from noise | left LOCKED 1.02 µs after, slipping windows; FAILED 24.87 µs, no signal, after a new training |
| input_lost_quiet | input silent 1 µs after lock, every sampler -5 mV | held LOCKED, status 0xB681 (quiet, locked) |
| step_plus_300ppm | transmitter from +100 to +300 ppm 0.5 µs after lock | left LOCKED 41.81 µs (slipping), locked again at 48.26 µs, left again at 81.03 µs; FAILED, lost lock |
| refclk_stop_reference | refclk stopped 0.3 µs into the reference lock | status 0x399E read without refclk: failed, reason 7, state 6; fine 128 |
| refclk_stop_locked | refclk stopped 0.5 µs after lock for 1 µs, then a new wake | failed, reason 7; locked again at 18.56 µs after the wake |
| refclk_absent_at_wake | refclk never started | status 0x401E: failed, reason 7, state 0, band 16; watchdog flag 0.23 µs after wake |
| wake_each_state | wake low for 0.4 µs in bias, settle, lane_clk check, release, band search, reference lock, reference check, data lock, lock check and LOCKED | idle and stopped every time, locked again at 42.73 µs |
| wake_glitch_band | wake low for 20, 50 and 30 ns during three band searches | locked at 14.27 µs |
| band_far_reference | ring 8.0 % fast from the end of the first search (the fine reach down and 1.5 %) | reference check failed three times; FAILED 11.47 µs, reference lock time-out |
| band_far_data | ring 3 % slow from 0.1 µs into the data lock | lock check failed; the next reference lock reached the ring and it locked at 12.73 µs with 0 errors |
| temperature_ramp | ff drift, -40 to -34 °C at 0.2 °C/µs after lock (about 100 ppm/µs) | LOCKED 8.49 µs and held through the ramp, 0 errors in 300,032 bits, 0.093 UI |

Lock from wake now takes 8.5 to 8.9 µs, against 7.4 µs before the first settle waited for the
DAC reference. The cases run in two Icarus processes, each case one after another in its own,
so each starts at a different phase of refclk, and a change in the list can move a case's
figures slightly. At mid code the typical map gives band 14 about 127.5 counts and band 13
about 129.3, and a window reads within one count, so the search takes either of them.

The refclk frequency window (32.8 µs) completes only in step_plus_300ppm, which runs 58 µs;
the other locks last under 35 µs. `make logic-temperature` holds lock for 1,160 µs with every
window (doc/notes/logic-temperature-span.md).

## Fault

tests/faults/logic_bbpd_sign.patch flips the sign of the Alexander vote. Its hunk now sits at
line 80 of rx_bbpd.sv, and `patch -p1 --dry-run` applies it cleanly to a copy of commit
7a19510. On that copy with the patch applied the bench printed `failures = 15` (one process,
343 CPU seconds). With the sign flipped the loop settles half a unit interval away, where the
data samplers sit on the crossings. The lock check, which passed such a lock before the monitor,
now often fails it on slipping edges, so cid72_plus_100ppm, both SJ cases,
dac_reference_power_up and band_residue_50pct never reached LOCKED, and the wake, refclk and
band_far_data cases ended in FAILED with "data lock time-out". Of the locks that passed,
lock_plus_100ppm, random_cid72_monitor, input_lost_noise and temperature_ramp came after 12.3 to
12.7 µs, over the 10 µs limit, and prbs_test_mode_clean and lock_minus_100ppm left LOCKED 0.5
and 1.4 µs after lock with the sampling phase half a unit interval off. The sixteen other cases
passed, among them every case that must end in FAILED. On a copy of commit 3a362e9 the patch
still applies at line 80, and lock_plus_100ppm and cid72_plus_100ppm, the two cases run there,
never reached LOCKED.

## Model command lines

`python3 -m model.loop codes --params tests/cases/logic_params.json` printed band 14, fine 153
and lock_us 8.924 (10 CPU seconds). By the map of the vco bench at typ, band 14 at code 153 runs
at 4.999 GHz.

`python3 -m model.loop figures --params tests/cases/logic_params.json` ran six tracking runs
(±100 ppm, 0.15 UIpp SJ at 6, 7.8 and 10 MHz, 72 identical digits at 9.0 and 9.6 µs, tracked
from 8.5 to 10.5 µs), then raised the SJ in steps of 0.05 UIpp at +100 ppm, each step settling
for 0.4 µs and measured over the next 0.4 µs. It printed lock_us 8.924, phase_error_ui 0.1524,
phase_error_offset_ui -0.1524 and jtol_uipp 0.450 in 57 CPU seconds. The lock monitor held
every run LOCKED, up to 0.70 UIpp. Since the first settle waits for the DAC reference the lock
comes 9.04 µs into the run, after the first 72-digit run at 9.0 µs, so the figures now hold only
the second one and about 1.5 µs of tracking. The jitter tolerance here comes from the
peak-distortion bathtub that make_params.py writes, not from the model's statistical eye, and
the steps stop at 0.70 UIpp, so a larger tolerance is printed as 0.70. `make jtol-sweep` runs the
same with steps of 0.025 UIpp up to 1.0 UIpp and 0.8 µs holds.

## Not run

No corner other than typ has a parameter file yet, and the model's own parameter file (with
its statistical bathtub) did not exist when these runs were made. The stock OpenROAD flow was
not run on the logic.
