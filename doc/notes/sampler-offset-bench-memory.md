# Offset bench read self-heating and kickback as offset

The first offset bench held the data input at a preset level (-50 mV differential) for 400 ps and then stepped it to the value under test, deciding at the fifth clock edge. With no mismatch at all it reported +3.1 mV at typ on the first cell and +2.9 mV on the present one.

Two effects were at work. The npn13G2 model has self-heating with a thermal time constant near 5 ns for one instance. The operating point solved the input pair's temperatures at the preset level, so the side that had been on started warmer and kept a Vbe offset through the whole search. With self-heating switched off on the input pair (`selft=0`) the same bench gave +1.6 mV, so heating accounted for about 1.3 mV. The rest equals the hysteresis that the previous decision leaves, and we put it down mainly to the slave's kickback. When the slave flips, its input pair couples back into mp and mn while the master is still regenerating, which favours the previous decision.

The bench now solves the operating point at the input under test, so the input pair starts thermally balanced. A 100 ps preset bit around the first rising edge sets the previous decision, and the decision is read at the second edge. We run the search twice, after a one and after a zero, and print the mean of the two thresholds as offset_mv and half their difference as hysteresis_mv. On nominal devices this gives 0 mV offset at typ, slow_hot, slow_cold and fast_cold, with 0.9 to 2.6 mV of hysteresis (hand runs of benches/sampler.sp with the kit corner libraries).
