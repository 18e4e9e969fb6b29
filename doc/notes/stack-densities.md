# Stack densities of the latch and selector

## What was seen

The first latch and selector (top pairs at 30 uA/um, clock pairs at 20 uA/um) left the tail 24 mV above VDS,sat and the clock pair's VGD margin at 14 mV at ss_cold.

## Cause

At 1.14 V and 0 C the kit's threshold is about 0.52 V, and PSP reports VDS,sat near 0.16 V for the tails. The three levels do not fit at the planned densities.

## Fix

Top pairs at 20 uA/um and clock pairs at 12.5 uA/um. Both rules then hold at ss_cold, ss_hot and ss_bcs_cold in the block benches with an ideal 0.25 V clock shift. The cost is a slow latch, whose output node RC is about 49 ps at tt against the 30 ps budget. The later changes for the ss_hot edge raised these densities again, and the rules now miss by a few millivolts (see the note on the ss_hot output edge).
