# Logic bench and the closed loop

The logic bench runs rx_logic in Icarus and closes its loops around the Python environment of
model/loop.py through cocotb. Every lane_clk cycle the environment advances the oscillator by
16 periods at the band and fine codes that the logic drives, computes the sampler input at the
32 data and 32 edge instants from the pulse response, adds noise and the sampler offsets,
decides the bits and drives them onto the lanes at the next falling edge of lane_clk. refclk
runs at 156.25 MHz throughout, and lane_clk only runs while lane_rst is low and the
oscillator is alive. The parameter file is tests/cases/logic_params.json, written by
tests/logic/make_params.py from the typical-corner figures of the CTLE and vco benches (the
file says which). Its supply ripple is zero (doc/notes/logic-supply-ripple.md gives the
reason and the effect).

`make logic` (or `python3 tests/logic/run.py` from the project root) prints one line per case,
then `failures = N` and `cases = N`. A case that fails is counted and listed with its reasons.
The bench exits non-zero only when it cannot run: cocotb or Icarus missing, the RTL or the
parameter file missing or garbled, or a case without a result.

## Checks

Every case fails on any unknown output (x or z) after the port reset has been released, and on
an exception in its run. A lock case must reach LOCKED within the specification's 10 µs from
wake. It is then tracked from 10 to 12.5 µs after the start of its run, and must stay LOCKED
with no wrong data decision against the sent bits, every word equal to two consecutive lane
cycles of data, a peak phase error below 0.2 UI and, where the pattern is pure PRBS7, no
error in rx_prbs_check. The plain lock cases must also recover the data's frequency within
60 ppm (least-squares fit of the lane_clk edges). A dead-input, dead-oscillator or bias case
must end FAILED with its reason and never LOCKED. The out-of-range case must have run the
band search three times (one try and two retries).

A case can write registers before wake. The bench waits four refclk cycles after the port
reset before it writes, because the refclk domain leaves reset two cycles after rst_n and a
write before that is lost. Without the wait, gain sweeps on the model changed nothing but the
timing of the runs.

## Results

Run of `make logic` on the working tree, Icarus 13.0, cocotb 2.1.0, from the model with the
logic bench's parameters, 17 cases in 85 CPU seconds:

| Case | Input | Result |
|---|---|---|
| lock_plus_100ppm | PRBS7, +100 ppm | LOCKED 7.39 µs, 0 errors in 24,992 bits, 0.093 UI, +101 ppm |
| lock_minus_100ppm | PRBS7, -100 ppm | LOCKED 7.39 µs, 0 errors in 24,992 bits, 0.095 UI, -100 ppm |
| cid72_plus_100ppm | PRBS7 with three runs of 72 identical digits, +100 ppm | LOCKED 7.39 µs, 0 errors, 0.074 UI |
| sj_7p8mhz_015uipp | 0.15 UIpp SJ at 7.8 MHz, +100 ppm | LOCKED 7.40 µs, 0 errors, 0.172 UI |
| sj_10mhz_015uipp | 0.15 UIpp SJ at 10 MHz, -100 ppm | LOCKED 7.39 µs, 0 errors, 0.149 UI |
| band_out_of_range | map 1.4 times too fast | FAILED 7.57 µs, band out of range after 3 searches |
| fine_out_of_reach | 5 GHz half a band step off, 5 % of the fine reach | FAILED 9.95 µs, reference lock time-out |
| dead_input_1010 | 0 V, offsets +5, -5, +5, -5 mV | FAILED 14.99 µs, no signal |
| dead_input_random | 0 V, no offsets, 1.23 mV noise | FAILED 14.98 µs, no signal |
| dead_input_zero | 0 V, all offsets -5 mV | FAILED 14.98 µs, no signal |
| dead_oscillator | no lane_clk | FAILED 1.44 µs, oscillator dead |
| bias_not_ready | bias_ready never high | FAILED 2.08 µs, bias not ready |
| reset_before_lane_clk | wake 3 µs after the port reset | LOCKED 7.39 µs, no unknown output |
| band_residue_00pct to 75pct | 5 GHz at 0, 25, 50 and 75 % of the step from band 14 to 13 | LOCKED 6.97 to 7.40 µs, bands 14, 14, 13, 13 |

The cases run one after another in one simulation, so each starts at a different phase of
refclk, and a change in the list can move a case's figures slightly. At mid code the typical
map gives band 14 about 127.1 counts and band 13 about 129.6, and a window reads within one
count, so the search takes either of them.

A lock from wake takes 7.4 µs. In the run of the codes command below it spent 0.2 µs waiting
for bias_ready, 0.52 µs settling, 0.27 µs checking lane_clk and releasing the domains, 2.62 µs
in the band search (six windows, five when the last step drops its band), 2.09 µs in the
reference lock with its check and 1.68 µs in the data lock with the lock check. That meets the
specification's 10 µs but not the 5 µs stretch row.

## Fault

tests/faults/logic_bbpd_sign.patch flips the sign of the Alexander vote. On a copy of the
working tree with it applied the bench printed `failures = 5` (92 CPU seconds): the five
tracking cases still reached LOCKED, but with the data samplers on the crossings, 4,410 to
5,995 wrong decisions in 24,992 bits, a phase error of 0.53 to 0.61 UI and about 24,000 PRBS
errors in the plain lock cases. The twelve other cases passed as before. The lock check itself passes on such a lock, because with
the sign flipped the loop is stable half a UI away, where equal neighbours still find their
edge sample equal to them. It is the comparison with the sent bits and the PRBS checker that
catch it.

## Model command lines

`python3 -m model.loop codes --params tests/cases/logic_params.json` printed band 14, fine 154
and lock_us 7.394 (7 CPU seconds). By the map of the vco bench at typ, band 14 at code 153 runs
at 4.999 GHz.

`python3 -m model.loop figures --params tests/cases/logic_params.json` ran six tracking runs
(±100 ppm, 0.15 UIpp SJ at 6, 7.8 and 10 MHz, 72 identical digits at 9.0 and 9.6 µs, tracked
from 8.5 to 10.5 µs), then raised the SJ in steps of 0.05 UIpp at +100 ppm, each step settling
for 0.4 µs and measured over the next 0.4 µs. It printed lock_us 7.394, phase_error_ui 0.1759,
phase_error_offset_ui 0.1759 and jtol_uipp 0.450 in 61 CPU seconds. The jitter tolerance here
comes from the peak-distortion bathtub that make_params.py writes, not from the model's
statistical eye, and the steps stop at 0.70 UIpp, so a larger tolerance is printed as 0.70.
`make jtol-sweep` runs the same with steps of 0.025 UIpp up to 1.0 UIpp and 0.8 µs holds.

## Not run

No corner other than typ has a parameter file yet, and the model's own parameter file (with
its statistical bathtub) did not exist when these runs were made. The stock OpenROAD flow was
not run on the logic.
