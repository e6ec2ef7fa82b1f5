# Front-end operating point lost at slow_hot

## What fails
In the whole run of `bash .ci/run` on commit a6d5057 the model bench at slow_hot stopped with "front end: no start gave an operating point", and so did the lane at slow_hot, which makes the same model runs for the logic's codes. Every node of the joint deck of the bias block and the front end came out NaN, after the VBIC temperature-limiting message. The same bench converged at slow_hot on commit 8a04b32, and the lane at slow_hot ran there with no error in 320 bits.

In the same run the cml2cmos bench at slow_hot lost its operating point the same way, and the stress bench's power-up run at slow_hot and slow_cold at 105 °C found no solver setting that completed it.

## What was tried
Between 8a04b32 and a6d5057 the cells changed in three places: the cml2cmos converter and the replica shift source in bias (2 µm shift sources), the clk_buf followers (two emitters, self-heating off) and the first two latches of each cml_demux (0.25 mA). The model bench's front end also moved into decks of its own. Two runs of `signoff sim signoff/teal.toml model --corner slow_hot` on copies of a6d5057 kept failing in the same way:

- with self-heating on again in the clk_buf followers,
- with the replica shift source in bias back at 1 µm.

- with the clk_buf cell of 3ddbe09.

A separate copy of 96ef8cb, which has the converter change and the model bench's new front-end decks but not the clk_buf and cml_demux change, failed at slow_hot as well, while the model runs of the lane at slow_hot on 8a04b32 converged. So the new front-end decks of the model bench, alone or with the converter change, are the first suspects. A polish of the transient operating point into a DC solution (tried in a separate copy) did not converge at slow_hot either: every start ended with the transient fallback failing on "timestep too small".

## Next
Find which change breaks the joint operating point at slow_hot with one run per change reverted, then mend the cell or the bench's start. Until then the rows that need slow_hot figures stand in signoff/pending with this cause.
