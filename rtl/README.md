# TEAL receive logic

The logic takes the 32 data and 32 edge lanes at lane_clk (312.5 MHz), forms 64-bit words at
word_clk (lane_clk / 2) and drives the oscillator's band and fine codes. It runs in three clock
domains. The sequencer, band search and registers run on refclk, because lane_clk only exists
once the oscillator runs and lane_rst has fallen. The lane_clk and word_clk domains are held in
asynchronous reset until the sequencer has counted lane_clk edges after wake and the refclk
watchdog has seen refclk. The divider's reset (lane_rst) and the watchdog depend on the port
reset and wake alone, so a missing refclk is still counted and reported.

| Module | Domain | Function |
|---|---|---|
| rx_word | lane_clk, word_clk | lanes to 64-bit data and edge words, word_clk |
| rx_bbpd | word_clk | Alexander votes over 64 bits and the previous word's last bit, the check window of the lock check and the monitor |
| rx_ref_pd | word_clk | reference detector: refclk sampled for sign, a Gray count of refclk falling edges for range |
| rx_loop_filter | word_clk, lane_clk | proportional and integral paths, gear-shifted gains, sigma-delta to fine[7:0] |
| rx_band_search | refclk | five-step binary band search at mid fine code, then the nearer of two bands |
| rx_sequencer | refclk | wake, bias, settle, lane_clk check, band search, reference and data lock, lock check, lock monitor and frequency window |
| rx_prbs_check | word_clk | self-synchronising PRBS7 checker, all-zero and all-one flags, error counter |
| rx_regs | refclk | control and status registers, read without refclk |
| rx_watchdog | refclk, lane_clk | refclk beat counted on lane_clk, released by the port reset and wake |
| rx_logic | top | instantiates the above, reset synchronisers |

## Ports to the slice

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| bias_ready | in | async | the bias block's outputs have settled |
| lane_clk | in | | 312.5 MHz from cmos_clkdiv |
| data_lanes, edge_lanes | in | lane_clk | the 32 data and 32 edge lanes, bit 0 oldest; edge lane k lies between data lanes k and k + 1, and edge lane 31 between the previous lane word's data lane 31 and this one's data lane 0 |
| lane_rst | out | async | holds cmos_clkdiv; high while rst_n is low or neither wake nor the wake bit is high |
| dac_bypass | out | refclk | high shorts the fine DAC's reference filter, from reset or any wake edge to the end of settle |
| band | out | refclk | oscillator band code |
| fine | out | lane_clk | oscillator fine code from the sigma-delta |
| locked, failed, reason[3:0] | out | | status as in register 1, forced to FAILED with reason 7 while refclk is lost |
| reg_addr[4:0], reg_wdata, reg_write, reg_rdata | | refclk | register port, reg_rdata combinational from reg_addr |

## Training

After a rising wake (port or register bit) the sequencer waits for bias_ready, waits the settle
time and then counts lane_clk edges for 32 refclk cycles. It needs 16 of them, otherwise it
pauses and counts again, and then fails with "oscillator dead". It then releases the lane and
word domains and starts the band search. lane_rst falls as soon as wake is high, so the divider
runs through bias and settle. A ring that is not yet running gives it no clock, and the logic's
own lane domains stay in reset until the count has passed.

dac_bypass is high from reset until the settle time ends, so the fine DAC's reference filter
(1 µs or more) is shorted while the reference charges and is open before the band search
counts. The filtered reference that this serves needs 1 to 1.9 µs to charge from power-up,
so the first settle after reset also waits until bias_ready has been high for 320 refclk cycles
(2.05 µs, parameter REFERENCE_CYCLES). A wake long after power-up sees only settle_cycles. Either
edge of wake closes the bypass again. In the slice dac_bypass drives the switch across the
fine DAC's filter resistor in vco_dac (doc/notes/vco-dac-reference.md).

The band search counts lane_clk edges over 64 refclk cycles (409.6 ns) at mid fine code. At
5 GHz that is 128 counts, so one count is 0.8 %. Five binary steps find the slowest band that
still counts 128 or more, and the search then takes that band or the next slower one, whichever
counts nearer 128. When the slowest band still counts above 129, or the fastest below 127, the
target is out of range. The search runs again up to its retry count and then fails with
"band out of range". The search stops at once whenever the sequencer leaves the band state, so a
wake edge during a search never hands its band to the next training.

The loop then locks to the reference. rx_ref_pd compares word_clk (156.25 MHz at lock) with
refclk and gives an odd error of 4 × cycles ± 1, saturated at ±15, where cycles counts the
whole cycles gained since the loop started and the sign comes from refclk sampled by
word_clk. The count steps on refclk falling edges, so its boundaries fall on the half cycles.
The gains start at kp_ref and ki_ref and halve every gear, the first gear lasting two gear
lengths and the others one, over eight gear lengths in all. The last 64 words are the
reference check.

The same loop filter then takes the Alexander vote instead. The integrator keeps its value at
the switch, so the frequency found on the reference carries over. The data loop runs an
acquisition gear with both gains raised by acquire_shift for acquire_words words, and then the
tracking gains. After data_cycles refclk cycles the lock check runs over one window. A failed
check starts again from the reference lock. After the retries the reason is "no signal" when the
transitions or matching neighbours are missing or when more than one in four equal neighbours
has a differing edge sample (random decisions), and "data lock time-out" otherwise.

A dead input fails the lock check. All zeros or all ones has no transitions, and 1010 from
opposite data-sampler offsets has no equal neighbours. Random decisions with no data lock have
edge samples that match equal neighbours only half of the time.

## Check window

One window is 64 words. rx_bbpd sums, over the window, the data transitions, the equal
neighbours whose edge sample matches them and those whose edge sample differs, the words with
the reference detector in its inner zone, the net word vote of each detector (Alexander and
reference, ±1 a word), the words whose fine code sits at 0 or 255, and the PRBS checker's
errors. The sequencer counts refclk cycles and lane_clk edges over the same window. The window's
verdicts are these.

| Verdict | Condition |
|---|---|
| quiet | fewer than min_transitions transitions |
| pinned | 48 or more of the 64 words with the fine code at a rail |
| imbalanced | net Alexander vote of imbalance_limit or more either way |
| slipping | more than one equal neighbour in 256 with a differing edge sample, or the lane_clk count more than 2 away from twice the window's refclk cycles |

The count term sees a ring more than about 1.5 % off, which slips through the whole unit
interval within a word and leaves the votes balanced. A slower slip leaves some equal neighbours
with a differing edge sample each time the data sampler crosses an edge. A locked loop shows
none; the bench's lock cases, with 0.15 UIpp of jitter at 6 to 10 MHz, showed 0 in every window.

The reference check passes with 56 or more inner words, the fine code not pinned, a net
reference vote below imbalance_limit either way and the lane_clk count within 2 of twice the
cycles. A loop that holds phase on refclk with its integrator free has no mean frequency error,
and a residual of 150 ppm or more shows as a one-sided sign, since the last gear's proportional
step (half a code, 80 to 200 ppm) cannot cancel it, or as a pinned code when the integrator
has run out of reach. The lock check passes with enough transitions and matching neighbours, no
random edges, and a window that is neither slipping, pinned nor imbalanced.

## Lock monitor

In LOCKED the sequencer runs check windows back to back and judges each on signs that hold for
any traffic. A quiet window only sets the quiet bit and leaves the counts as they are, so a long
run of identical digits or an input that stops holds the lock with the integrator frozen. A run
of pinned, imbalanced or slipping windows as long as its limit in monitor_windows loses the
lock. With prbs_monitor set, a window with any PRBS error loses it as well. That bit is off at
reset, because the checker breaks its rule on every bit after the seventh of a run of ones and
on any traffic that is not PRBS7.

A refclk window runs alongside. Over frequency_window refclk cycles (5,120 by default, 32.8 µs)
it sums the lane_clk edges, 10,240 at lock, so one count is 98 ppm. A difference of
frequency_limit counts (3) or more loses the lock, which catches 300 ppm in every window and
never 195 ppm or less. The last difference reads in register 20.

A lost lock records its cause in register 19, turns the loops off and starts a new training
from the band search. When the relocks since wake reach the limit in monitor_windows, it ends in
FAILED with "lost lock" instead. A frequency window that ends with no fault clears the count.

## Wake and refclk

A falling wake (port or register bit) returns the sequencer to IDLE with the loops off, the
lane domains in reset, the band search stopped, dac_bypass high and the status cleared. A rising
one does the same and starts a new training from the bias wait at once. lane_rst follows the
port reset and wake directly.

rx_watchdog toggles a refclk flop every cycle and counts lane_clk cycles since it last saw that
beat change. After 64 (about 150 to 290 ns over the bands) it flags refclk lost and holds the flag
until its reset, which is the port reset or a low wake. Its reset comes from those two alone,
because with refclk absent the refclk reset synchroniser never releases. The flag forces
locked low and failed high with reason 7 on the ports and in the status register, holds the lane
domains in reset so that the loops stop at mid code, and once refclk returns sends the sequencer
to FAILED with that reason. Register reads are combinational, so the status reads with refclk
stopped. The state field then shows the state in which the sequencer stopped. A ring that does
not run gives the watchdog no clock, and the lane_clk check then fails with "oscillator dead".

## Loop filter numbers

The loop-filter word is 8.6 fixed point, and the integrator carries 4 more fractional bits.
kp is in 1/64 of a fine code and ki in 1/1024 of a fine code per word, multiplied by the
detector's error. The sigma-delta turns the word into fine[7:0] at lane_clk.

| Gear | kp (codes) | ki (codes a word) | Length |
|---|---|---|---|
| reference 0 | 64 | 4 | 64 words |
| reference 1 to 7 | halved each gear | halved each gear | 32 words each |
| reference 7 | 0.5 | 1/32 | until the check ends |
| data acquisition | 36/64 | 16/1024 | 96 words |
| data tracking | 9/64 | 4/1024 | |

The tracking proportional step is 9/64 of a code, 22 ppm at 156 ppm a code and 56 ppm at
400 ppm a code, so it stays within 60 ppm over that range. The acquisition gear steps four
times that for its 96 words, to bring in the data's frequency offset before the lock check.

## Registers

Twenty-one 16-bit registers on the refclk port, the others reading 0. A write takes reg_addr
and reg_wdata while reg_write is high at a rising refclk edge, and reg_rdata follows reg_addr
without a clock. The gain, time and limit registers reach the other domains without
synchronisers, so they must be written only before wake or after FAILED.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | control | 0 wake, 1 prbs_clear, 2 prbs_monitor | 0 | wake as the port's; writing 1 to bit 1 clears the PRBS counter and flags; bit 2 lets PRBS errors lose the lock (test mode) |
| 1 | status | 0 locked, 1 failed, 5:2 reason, 9:6 state, 14:10 band, 15 quiet | | read only, valid with refclk stopped |
| 2 | prbs_errors | 15:0 | 0 | PRBS7 errors since the last clear, saturating, read only |
| 3 | prbs_flags | 0 all-zero word seen, 1 all-one word seen | 0 | read only |
| 4 | kp_ref | 15:0 | 4096 | reference proportional gain, 1/64 code |
| 5 | ki_ref | 15:0 | 4096 | reference integral gain, 1/1024 code a word |
| 6 | kp_data | 15:0 | 9 | tracking proportional gain, 1/64 code |
| 7 | ki_data | 15:0 | 4 | tracking integral gain, 1/1024 code a word |
| 8 | gears | 7:0 ref_gear_words, 15:8 acquire_words | 32, 96 | gear lengths in words |
| 9 | acquire_shift | 1:0 | 2 | data acquisition gains are shifted up by this |
| 10 | settle_cycles | 15:0 | 80 | refclk cycles from bias_ready to the end of settle, when dac_bypass falls (the first settle after reset lasts at least 320) |
| 11 | bias_timeout | 15:0 | 320 | refclk cycles to wait for bias_ready |
| 12 | min_transitions | 15:0 | 512 | per 64-word lock-check window |
| 13 | min_equal | 15:0 | 256 | matching equal neighbours per window |
| 14 | retries | 3:0 lane_clk, 7:4 band, 11:8 reference, 15:12 data | 2 each | retries after the first try |
| 15 | data_cycles | 15:0 | 192 | refclk cycles of data lock before its check |
| 16 | monitor_windows | 3:0 pinned, 7:4 imbalanced, 11:8 slipping, 15:12 relocks | 4, 4, 2, 1 | windows in a row that lose the lock, and new trainings before FAILED |
| 17 | monitor_limits | 7:0 imbalance_limit, 11:8 frequency_limit | 48, 3 | net word votes of a window, lane_clk counts of a frequency window |
| 18 | frequency_window | 15:0 | 5120 | refclk cycles of the frequency window in LOCKED |
| 19 | monitor_status | 4:0 cause, 5 refclk lost, 11:8 relocks | | read only; cause bits 0 pinned, 1 imbalanced, 2 slipping, 3 frequency, 4 PRBS, of the last lost lock |
| 20 | frequency_error | 15:0 | | read only; lane_clk counts of the last frequency window less twice its cycles, two's complement |

| Reason | Meaning |
|---|---|
| 0 | none |
| 1 | no signal |
| 2 | oscillator dead |
| 3 | band out of range |
| 4 | reference lock time-out |
| 5 | data lock time-out |
| 6 | bias not ready |
| 7 | refclk lost |
| 8 | lost lock |

| State | Name |
|---|---|
| 0 | idle |
| 1 | waiting for bias_ready |
| 2 | settle |
| 3 | lane_clk check |
| 4 | domain release |
| 5 | band search |
| 6 | reference lock |
| 7 | reference check |
| 8 | data lock |
| 9 | lock check |
| 10 | LOCKED |
| 11 | FAILED |
| 12 | pause before a new reference lock |
| 13 | lane_clk check again |

LOCKED is watched by the lock monitor, and a lost lock goes to the release state (4) on its way
to a new band search.

## Checks

| Command | What it runs | Passes when |
|---|---|---|
| `make synth` | Yosys `synth -top rx_logic` with read_slang | no error and no latch |
| `make reset-test` | Icarus, port reset released long before lane_clk runs, then a falling wake in the band search, a 30 ns wake glitch, refclk stopped in the reference lock and restarted, a port reset during training and refclk absent at wake | no output unknown after the release, dac_bypass high exactly through idle, bias and settle, and the status of each mode change |
| `make logic` | the self-checking bench around the closed-loop model (tests/logic/run.py) | prints `failures = 0` |
| `make logic-temperature` | lock held from -40 to 105 °C and back at 0.25 °C/µs on the tt, ss and ff drift (tests/logic/temperature.py) | prints `failures = 0` |
| `python3 -m model.loop codes --params P.json` | training from wake on the model | prints band, fine and lock_us |
| `python3 -m model.loop figures --params P.json` | tracking runs with 72 identical digits and SJ, then SJ steps | prints lock_us, phase_error_ui, phase_error_offset_ui, jtol_uipp |
