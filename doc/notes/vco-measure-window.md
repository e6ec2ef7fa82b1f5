# Frequency window too short at the low bands

## What failed

The first bench ran each point for 3 ns and took the period from the first and fourth rising crossings of the I clock after 2 ns. At band 29 and mid code (3.8 GHz at typ) the fourth crossing fell after the end of the run, the measure failed and the row was left empty.

## Cause

Three periods at 3.8 GHz last 790 ps, and the first crossing after 2 ns can come up to one period late. The lowest band runs at 3.61 GHz at typ and 3.62 GHz at slow_hot, which needs up to 1.11 ns after 2 ns.

## Fix

Each point now runs for 3.5 ns, and the current is averaged over the same 2 to 3.5 ns window. Every band at typ and slow_hot then gives a frequency.
