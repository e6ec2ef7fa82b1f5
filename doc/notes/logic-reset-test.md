# Reset test: lane outputs unknown before lane_clk runs

The first run of `make reset-test` counted every output check as unknown. fine, word_clk and
word_valid stayed x from the port reset until the first lane_clk edge. The testbench held
rst_n low from time zero, and both rst_n and lane_hold_n (rst_n and the sequencer's
lane_enable) started at 0 without an edge, so the lane domain's `negedge` reset never fired in
Icarus. A real asynchronous reset acts on its level, so the logic itself was right, but the
test did not model that. The testbench now asserts rst_n with a falling edge, as a power-on
reset does, and releases it 20 ns later, long before lane_clk starts.

The same run showed that `$isunknown` in Icarus 13 reported known vectors as unknown. The
testbench and the cocotb bench now test an output with its XOR reduction (`=== 1'bx`) and
cocotb's `is_resolvable` instead. A copy of the logic with the reset of fine removed makes the
test fail (288 unknown checks), so the test does see a flop that leaves reset unknown.

## Mode changes

The test now goes on through the mode changes after the first wake: a falling wake in the band
search (the status must read IDLE with no reason, and the band search, the loops and lane_rst
must have stopped), a new wake with a 30 ns glitch in its band search, refclk stopped 0.3 µs
into the reference lock (after 1 µs without refclk the status must read FAILED with reason 7 and
fine must sit at mid code), refclk restarted (FAILED, state 11) and a new wake, the port reset
pulsed in the middle of a training with wake high, and last refclk stopped before a port reset
and a wake (FAILED with reason 7, divider released). dac_bypass must be high exactly while the
sequencer is idle, waiting for bias or settling. Outputs are also checked every 5 ns, because
the refclk and lane_clk checks stop with their clocks. A mode change that never comes ends the
test as failed after 40 µs.

A copy of the logic with the reset of the watchdog's lost flag removed makes the test fail with
5,831 unknown checks, so it sees the lane_clk flops that the watchdog adds.
