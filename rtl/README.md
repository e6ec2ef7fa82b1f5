# TEAL receive logic

The logic takes the 32 data and 32 edge lanes at lane_clk (312.5 MHz), forms 64-bit words at
word_clk (lane_clk / 2) and drives the oscillator's band and fine codes. It runs in three clock
domains. The sequencer, band search and registers run on refclk, because lane_clk only exists
once the oscillator runs and lane_rst has fallen. The lane_clk and word_clk domains are held in
asynchronous reset until the sequencer has counted lane_clk edges after wake.

| Module | Domain | Function |
|---|---|---|
| rx_word | lane_clk, word_clk | lanes to 64-bit data and edge words, word_clk |
| rx_bbpd | word_clk | Alexander votes over 64 bits and the previous word's last bit, lock-check window |
| rx_ref_pd | word_clk | reference detector: refclk sampled for sign, a Gray count of refclk falling edges for range |
| rx_loop_filter | word_clk, lane_clk | proportional and integral paths, gear-shifted gains, sigma-delta to fine[7:0] |
| rx_band_search | refclk | five-step binary band search at mid fine code, then the nearer of two bands |
| rx_sequencer | refclk | wake, bias, settle, lane_clk check, band search, reference and data lock, lock check |
| rx_prbs_check | word_clk | self-synchronising PRBS7 checker, all-zero and all-one flags, error counter |
| rx_regs | refclk | control and status registers |
| rx_logic | top | instantiates the above, reset synchronisers |

## Ports to the slice

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| bias_ready | in | async | the bias block's outputs have settled |
| lane_clk | in | | 312.5 MHz from cmos_clkdiv |
| data_lanes, edge_lanes | in | lane_clk | the 32 data and 32 edge lanes |
| lane_rst | out | refclk | holds cmos_clkdiv and the lane domains |
| dac_bypass | out | refclk | high shorts the fine DAC's reference filter, from reset to the end of settle |
| band | out | refclk | oscillator band code |
| fine | out | lane_clk | oscillator fine code from the sigma-delta |

## Training

After a rising wake (port or register bit) the sequencer waits for bias_ready, waits the settle
time, releases lane_rst and counts lane_clk edges for 32 refclk cycles. It needs 16 of them,
otherwise it holds lane_rst again and retries, and then fails with "oscillator dead". It then
releases the lane and word domains and starts the band search.

dac_bypass is high from reset until the settle time ends and falls with lane_rst, so the fine
DAC's reference filter (1 µs or more) is shorted while the reference charges and is open before
the band search counts. The reference needs 1 to 1.9 µs to charge from power-up
(doc/notes/vco-dac-reference.md), so the first settle after reset also waits until bias_ready
has been high for 320 refclk cycles (2.05 µs, parameter REFERENCE_CYCLES). A wake long after
power-up sees only settle_cycles, and a wake at power-up locks about 1.5 µs later than it did
with settle_cycles alone. A new rising wake closes the bypass again for the next settle.

The band search counts lane_clk edges over 64 refclk cycles (409.6 ns) at mid fine code. At
5 GHz that is 128 counts, so one count is 0.8 %. Five binary steps find the slowest band that
still counts 128 or more, and the search then takes that band or the next slower one, whichever
counts nearer 128. When the slowest band still counts above 129, or the fastest below 127, the
target is out of range. The search runs again up to its retry count and then fails with
"band out of range".

The loop then locks to the reference. rx_ref_pd compares word_clk (156.25 MHz at lock) with
refclk and gives an odd error of 4 × cycles ± 1, saturated at ±15, where cycles counts the
whole cycles gained since the loop started and the sign comes from refclk sampled by
word_clk. The count steps on refclk falling edges, so its boundaries fall on the half cycles.
The gains start at kp_ref and ki_ref and halve every gear, the first gear lasting two gear
lengths and the others one, over eight gear lengths in all. The last 64 words are the
reference check, which needs 56 words with the detector in its inner zone.

The same loop filter then takes the Alexander vote instead. The integrator keeps its value at
the switch, so the frequency found on the reference carries over. The data loop runs an
acquisition gear with both gains raised by acquire_shift for acquire_words words, and then the
tracking gains. After data_cycles refclk cycles the lock check sums, over 64 words, the data
transitions, the equal neighbours whose edge sample matches them and those whose edge sample
differs. It passes with at least min_transitions transitions, at least min_equal matching equal
neighbours and at most one differing for every 16 matching. A failed check starts again from
the reference lock. After the retries the reason is "no signal" when the transitions or
matching neighbours are missing or when more than one in four equal neighbours has a differing
edge sample (random decisions), and "data lock time-out" otherwise.

A dead input fails one of these. All zeros or all ones has no transitions, and 1010 from
opposite data-sampler offsets has no equal neighbours. Random decisions with no data lock have
edge samples that match equal neighbours only half of the time.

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

Sixteen 16-bit registers on the refclk port. A write takes reg_addr and reg_wdata while
reg_write is high at a rising refclk edge, and reg_rdata follows reg_addr. The gain, time and
limit registers reach the other domains without synchronisers, so they must be written only
before wake or after FAILED.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | control | 0 wake, 1 prbs_clear | 0 | wake as the port's; writing 1 to bit 1 clears the PRBS counter and flags |
| 1 | status | 0 locked, 1 failed, 4:2 reason, 8:5 state, 13:9 band | | read only |
| 2 | prbs_errors | 15:0 | 0 | PRBS7 errors since the last clear, saturating, read only |
| 3 | prbs_flags | 0 all-zero word seen, 1 all-one word seen | 0 | read only |
| 4 | kp_ref | 15:0 | 4096 | reference proportional gain, 1/64 code |
| 5 | ki_ref | 15:0 | 4096 | reference integral gain, 1/1024 code a word |
| 6 | kp_data | 15:0 | 9 | tracking proportional gain, 1/64 code |
| 7 | ki_data | 15:0 | 4 | tracking integral gain, 1/1024 code a word |
| 8 | gears | 7:0 ref_gear_words, 15:8 acquire_words | 32, 96 | gear lengths in words |
| 9 | acquire_shift | 1:0 | 2 | data acquisition gains are shifted up by this |
| 10 | settle_cycles | 15:0 | 80 | refclk cycles from bias_ready to releasing lane_rst (the first settle after reset lasts at least 320) |
| 11 | bias_timeout | 15:0 | 320 | refclk cycles to wait for bias_ready |
| 12 | min_transitions | 15:0 | 512 | per 64-word lock-check window |
| 13 | min_equal | 15:0 | 256 | matching equal neighbours per window |
| 14 | retries | 3:0 lane_clk, 7:4 band, 11:8 reference, 15:12 data | 2 each | retries after the first try |
| 15 | data_cycles | 15:0 | 192 | refclk cycles of data lock before its check |

| Reason | Meaning |
|---|---|
| 0 | none |
| 1 | no signal |
| 2 | oscillator dead |
| 3 | band out of range |
| 4 | reference lock time-out |
| 5 | data lock time-out |
| 6 | bias not ready |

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

A LOCKED lane is not checked again, and only a new rising wake starts training over.

## Checks

| Command | What it runs | Passes when |
|---|---|---|
| `make synth` | Yosys `synth -top rx_logic` with read_slang | no error and no latch |
| `make reset-test` | Icarus, port reset released long before lane_clk runs | no output unknown after the release |
| `make logic` | the self-checking bench around the closed-loop model (tests/logic/run.py) | prints `failures = 0` |
| `python3 -m model.loop codes --params P.json` | training from wake on the model | prints band, fine and lock_us |
| `python3 -m model.loop figures --params P.json` | tracking runs with 72 identical digits and SJ, then SJ steps | prints lock_us, phase_error_ui, phase_error_offset_ui, jtol_uipp |
