# Offset operating points

## What was seen

The first trim run failed 5 of 30 samples at ss_hot with a latch between its rails, although every latch output had a `.nodeset` at the held data.

## Cause

ngspice's `.op` returned div2's metastable point (M = 0) for each of the four `.nodeset` states that were tried, at tt, ss_hot and ff_cold. With M at zero the latch clocks sit between their levels, and a holding latch can settle anywhere. With the clock held low, div2's master also holds too weakly at tt and ff_cold, and the divider then oscillates by itself.

## Fix

Each held operating point is the end of a 1.2 ns transient with every input held, the clock held high (where div2's slave holds), and the latch and divider states set by `.ic`. The run fails if the output still moves by more than 0.1 mV over its last 200 ps, or if any latch is not at its rail. That settling bound was first 20 uV, and the residual runs at 0 and 100 C missed it with 20 to 50 uV of slow drift, so it was set to 0.1 mV, about 0.06 LSB, which the offset search cannot resolve. The trim, dcd and headroom benches all start this way.
