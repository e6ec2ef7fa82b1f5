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
